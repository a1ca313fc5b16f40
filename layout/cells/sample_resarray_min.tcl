# Smallest resistor array sample
set legs {2160}
set fingers {1}
set side c
set estimate [list assora::resarray::estimate_in_ring $legs $fingers $side]
if {[info commands box] eq ""} {
    return
}

load sample_resarray_min -silent
set array [assora::resarray::draw sample_resarray_min $legs $fingers $side]
set ring [assora::guardring::draw ptap {*}[dict get $array bbox]]
assora::resarray::tie_dummies $array $ring
assora::guardring::pin $ring VSS 5
