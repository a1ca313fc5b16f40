# Smallest p-tap ring sample
set row_args {nfet_01v8 420 150 1 0}
set ring_args {ptap 300 410}
set estimate [list assora::mosrow::estimate_in_ring {*}$row_args {*}$ring_args]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}

load sample_ptap_min -silent
assora::mosrow::draw_in_ring {*}$row_args {*}$ring_args
