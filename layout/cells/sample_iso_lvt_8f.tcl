# Eight-finger isolated lvt nfet row sample
set row_args {nfet_01v8_lvt 5000 150 8 1 iso}
set estimate [list assora::mosrow::estimate_for {*}$row_args]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}

load sample_iso_lvt_8f -silent
assora::mosrow::pins [assora::mosrow::draw {*}$row_args]
