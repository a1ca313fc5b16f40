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
assora::guardring::pin $ring VSS 7
