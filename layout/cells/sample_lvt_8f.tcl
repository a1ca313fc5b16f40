# Eight-finger lvt nfet row sample
set row_args {nfet_01v8_lvt 5000 150 8 1}
set ring_args {ptap 500 410}
set estimate [list assora::mosrow::estimate_in_ring {*}$row_args {*}$ring_args]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}

load sample_lvt_8f -silent
assora::mosrow::draw_in_ring {*}$row_args {*}$ring_args
