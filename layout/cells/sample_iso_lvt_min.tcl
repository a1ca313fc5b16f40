# Smallest isolated lvt nfet row sample
set row_args {nfet_01v8_lvt 420 150 1 0 iso}
set estimate [list assora::mosrow::estimate_for {*}$row_args]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}

load sample_iso_lvt_min -silent
set row [assora::mosrow::draw {*}$row_args]

# ports on the row's bars and the left sides of the body and deep n-well rings
lassign [dict get $row source_bar] sy1 sy2
lassign [dict get $row source_x] sx1 sx2
lassign [dict get $row drain_bar] dy1 dy2
lassign [dict get $row drain_x] dx1 dx2
lassign [dict get $row gate_bar] gy1 gy2
lassign [dict get $row gate_x] gx1 gx2
lassign [dict get $row body outer] bx1 by1 bx2 by2
lassign [dict get $row body metal1] ba bb
lassign [dict get $row ring outer] nx1 ny1 nx2 ny2
lassign [dict get $row ring metal1] na nb
assora::pin D metal2 $dx1 $dy1 $dx2 $dy2 1
assora::pin G metal1 $gx1 $gy1 $gx2 $gy2 2
assora::pin S metal1 $sx1 $sy1 $sx2 $sy2 3
assora::pin B metal1 [expr {$bx1 + $ba}] [expr {$by1 + $bb}] [expr {$bx1 + $bb}] [expr {$by2 - $bb}] 4
assora::pin NW metal1 [expr {$nx1 + $na}] [expr {$ny1 + $nb}] [expr {$nx1 + $nb}] [expr {$ny2 - $nb}] 5
