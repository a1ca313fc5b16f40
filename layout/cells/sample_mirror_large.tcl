# Large nfet mirror sample, four units at 1:4
set device nfet_01v8
set w 1000
set l 500
set units 4
set ratio 4
set estimate [list assora::mirror::estimate_for $device $w $l $units $ratio]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}
load sample_mirror_large -silent
assora::mirror::draw sample_mirror_large $device $w $l $units $ratio
