# Smallest resistor array sample
load sample_resarray_min -silent
set array [assora::resarray::draw sample_resarray_min {2160} {1} c]
set ring [assora::guardring::draw ptap {*}[dict get $array bbox]]
assora::resarray::tie_dummies $array $ring
lassign [dict get $ring outer] rx1 ry1 rx2 ry2
lassign [dict get $ring metal1] m1 m2
assora::pin VSS metal1 [expr {$rx1 + $m1}] [expr {$ry1 + $m1}] [expr {$rx1 + $m2}] [expr {$ry2 - $m1}] 5
