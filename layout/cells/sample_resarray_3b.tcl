# Three-leg resistor array sample, switches at node B
load sample_resarray_3b -silent
set array [assora::resarray::draw sample_resarray_3b {5000 12000 3000} {1 3 2} b]
set ring [assora::guardring::draw ptap {*}[dict get $array bbox]]
assora::resarray::tie_dummies $array $ring
lassign [dict get $ring outer] rx1 ry1 rx2 ry2
lassign [dict get $ring metal1] m1 m2
assora::pin VSS metal1 [expr {$rx1 + $m1}] [expr {$ry1 + $m1}] [expr {$rx1 + $m2}] [expr {$ry2 - $m1}] 7
