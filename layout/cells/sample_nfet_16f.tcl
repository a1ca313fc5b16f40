# Sixteen-finger nfet row sample
set row_args {nfet_01v8 1000 150 16 2}
set ring_args {ptap 500 410}
set estimate [list assora::mosrow::estimate_in_ring {*}$row_args {*}$ring_args]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}

load sample_nfet_16f -silent
assora::mosrow::draw_in_ring {*}$row_args {*}$ring_args
