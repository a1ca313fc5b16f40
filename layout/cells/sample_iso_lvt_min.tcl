# Smallest isolated lvt nfet row sample
set row_args {nfet_01v8_lvt 420 150 1 0 iso}
set estimate [list assora::mosrow::estimate_for {*}$row_args]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}

load sample_iso_lvt_min -silent
assora::mosrow::pins [assora::mosrow::draw {*}$row_args]
