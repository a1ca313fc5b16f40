# Wide n-tap ring sample
set row_args {pfet_01v8 420 150 1 0}
set ring_args {ntap 1000 1000}
set estimate [list assora::mosrow::estimate_in_ring {*}$row_args {*}$ring_args]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}

load sample_ntap_wide -silent
assora::mosrow::draw_in_ring {*}$row_args {*}$ring_args
