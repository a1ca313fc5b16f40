# Single pfet without dummies
set row_args {pfet_01v8 420 150 1 0}
set ring_args {ntap 500 410}
set estimate [list assora::mosrow::estimate_in_ring {*}$row_args {*}$ring_args]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}

load sample_pfet_1f -silent
assora::mosrow::draw_in_ring {*}$row_args {*}$ring_args
