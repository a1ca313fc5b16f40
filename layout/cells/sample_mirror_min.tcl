# Smallest nfet mirror sample, 1:1
set device nfet_01v8
set w 420
set l 150
set units 1
set ratio 1
set estimate [list assora::mirror::estimate_for $device $w $l $units $ratio]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}
load sample_mirror_min -silent
assora::mirror::draw sample_mirror_min $device $w $l $units $ratio
