# Pfet mirror sample, two units at 1:2
set device pfet_01v8
set w 2000
set l 300
set units 2
set ratio 2
set estimate [list assora::mirror::estimate_for $device $w $l $units $ratio]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}
load sample_mirror_pfet -silent
assora::mirror::draw sample_mirror_pfet $device $w $l $units $ratio
