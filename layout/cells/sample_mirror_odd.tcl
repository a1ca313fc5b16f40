# Odd-ratio nfet mirror sample, 1:3
set device nfet_01v8
set w 840
set l 150
set units 1
set ratio 3
set estimate [list assora::mirror::estimate_for $device $w $l $units $ratio]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}
load sample_mirror_odd -silent
assora::mirror::draw sample_mirror_odd $device $w $l $units $ratio
