# Sixteen-finger nfet row sample
set row_args {nfet_01v8 1000 150 16 2}
set ring_args {ptap 500 410}
set estimate [list assora::mosrow::estimate_in_ring {*}$row_args {*}$ring_args]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}

load sample_nfet_16f -silent
set row [assora::mosrow::draw {*}$row_args]
lassign $ring_args kind clearance width
set ring [assora::guardring::draw $kind {*}[dict get $row bbox] $clearance $width]

# ports on the row's bars and the ring's left side
lassign [dict get $row source_bar] sy1 sy2
lassign [dict get $row source_x] sx1 sx2
lassign [dict get $row drain_bar] dy1 dy2
lassign [dict get $row drain_x] dx1 dx2
lassign [dict get $row gate_bar] gy1 gy2
lassign [dict get $row gate_x] gx1 gx2
lassign [dict get $ring outer] rx1 ry1 rx2 ry2
lassign [dict get $ring metal1] ma mb
assora::pin D metal2 $dx1 $dy1 $dx2 $dy2 1
assora::pin G metal1 $gx1 $gy1 $gx2 $gy2 2
assora::pin S metal1 $sx1 $sy1 $sx2 $sy2 3
assora::pin B metal1 [expr {$rx1 + $ma}] [expr {$ry1 + $mb}] [expr {$rx1 + $mb}] [expr {$ry2 - $mb}] 4
