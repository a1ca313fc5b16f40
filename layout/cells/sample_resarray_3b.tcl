# Three-leg resistor array sample, switches at node B
set legs {5000 12000 3000}
set fingers {1 3 2}
set side b
set estimate [list assora::resarray::estimate_in_ring $legs $fingers $side]
if {[info commands box] eq ""} {
    return
}

load sample_resarray_3b -silent
set array [assora::resarray::draw sample_resarray_3b $legs $fingers $side]
set ring [assora::guardring::draw ptap {*}[dict get $array bbox]]
assora::resarray::tie_dummies $array $ring
lassign [dict get $ring outer] rx1 ry1 rx2 ry2
lassign [dict get $ring metal1] m1 m2
assora::pin VSS metal1 [expr {$rx1 + $m1}] [expr {$ry1 + $m1}] [expr {$rx1 + $m2}] [expr {$ry2 - $m1}] 7
