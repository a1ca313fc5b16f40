# Band selector
# legs in nm of model length for codes 00, 01, 10 and 11
set legs {28030 7250 4060 1410}
set fingers [assora::resarray::size_switches $legs 0.05]
set side [assora::resarray::choose_side $legs $fingers {0 1 2}]

# Stop here when a bench sources this file for the parameters alone.
if {[info commands box] eq ""} {
    return
}
set estimates [assora::resarray::side_estimates $legs $fingers {0 1 2}]
puts "selector: switch fingers $fingers, node C estimate [dict get $estimates c] fF with switches at C,\
    [dict get $estimates b] fF with switches at B, side $side"

# array and decoder as subcells
load selector_array -silent
set array [assora::resarray::draw selector_array $legs $fingers $side]
source [file join [file dirname [info script]] decoder.tcl]
set decoder_box {0 0 10655 7690}
set decoder_outputs {3845 4245 5745 6145 7645 8045 9545 9945}

# place the decoder left of the gate stubs and below the first band
load selector -silent
set gate_end [dict get $array gate_end]
set decoder_x [assora::ongrid [expr {$gate_end - 600 - [lindex $decoder_box 2]}]]
set rows [dict get $array rows]
set first_gate [expr {[dict get [lindex [dict get $array bands] 1] diff_y] + [lindex [dict get [lindex $rows 0] gate_bar] 0]}]
set decoder_y [assora::ongrid [expr {$first_gate - 1500 - [lindex $decoder_box 3]}]]
box values 0 0 0 0
getcell selector_array child 0 0 parent 0 0
identify array
getcell decoder child 0 0 parent [assora::iu $decoder_x] [assora::iu $decoder_y]
identify decoder

# decoder outputs up in metal3 to each gate stub
set top [expr {$decoder_y + [lindex $decoder_box 3]}]
for {set i 0} {$i < [llength $legs]} {incr i} {
    set x1 [expr {$decoder_x + [lindex $decoder_outputs [expr {2 * $i}]]}]
    set x2 [expr {$decoder_x + [lindex $decoder_outputs [expr {2 * $i + 1}]]}]
    set band [lindex [dict get $array bands] [expr {$i + 1}]]
    lassign [dict get [lindex $rows $i] gate_bar] gy1 gy2
    set gc [expr {[dict get $band diff_y] + ($gy1 + $gy2) / 2}]
    assora::rect via2 [expr {$x1 + 50}] [expr {$top - 350}] [expr {$x2 - 50}] [expr {$top - 50}]
    assora::rect metal3 $x1 [expr {$top - 400}] $x2 [expr {$gc + 200}]
    assora::rect metal2 $x1 [expr {$gc - 200}] [expr {$gate_end + 260}] [expr {$gc + 200}]
    assora::rect via2 [expr {$x1 + 50}] [expr {$gc - 150}] [expr {$x2 - 50}] [expr {$gc + 150}]
}

# VDD from the decoder strip to the switch ring
lassign [dict get [dict get $array ring] outer] wx1 wy1 wx2 wy2
set vdd_y1 [expr {$decoder_y + 7160}]
set vdd_y2 [expr {$decoder_y + 7450}]
assora::rect metal1 [expr {$decoder_x + [lindex $decoder_box 2] - 300}] $vdd_y1 [expr {$wx1 + 350}] $vdd_y2

# p-tap ring around everything, tied to the decoder's own ring
lassign [dict get $array bbox] ax1 ay1 ax2 ay2
set box [list [expr {$decoder_x - 200}] [expr {min($ay1, $decoder_y - 200)}] $ax2 $ay2]
set ring [assora::guardring::draw ptap {*}$box]
assora::resarray::tie_dummies $array $ring
lassign [dict get $ring outer] rx1 ry1 rx2 ry2
lassign [dict get $ring metal1] m1 m2
assora::rect metal1 [expr {$decoder_x + 60}] [expr {$ry1 + $m1}] [expr {$decoder_x + 350}] [expr {$decoder_y + 350}]

# ports in the top cell
set near_x [dict get $array near_x]
set far_x [dict get $array far_x]
set bands [dict get $array bands]
set first [lindex $bands 1]
set near_y [expr {[dict get $first diff_y] - 650}]
set far_y [expr {[dict get $first centre] - 200}]
set ports [list \
    [dict get $array near] metal3 $near_x $near_y [expr {$near_x + 400}] [expr {$near_y + 400}] \
    [dict get $array far] metal2 $far_x $far_y [expr {$far_x + 400}] [expr {$far_y + 400}] \
    BAND1 metal1 $decoder_x [expr {$decoder_y + 3460}] [expr {$decoder_x + 600}] [expr {$decoder_y + 3720}] \
    BAND0 metal1 $decoder_x [expr {$decoder_y + 3860}] [expr {$decoder_x + 600}] [expr {$decoder_y + 4120}] \
    VDD metal1 [expr {$wx1 - 600}] $vdd_y1 $wx1 $vdd_y2 \
    VSS metal1 [expr {$rx1 + $m1}] [expr {$ry1 + $m1}] [expr {$rx1 + $m2}] [expr {$ry2 - $m1}]]
set order {B C BAND1 BAND0 VDD VSS}
foreach {name layer x1 y1 x2 y2} $ports {
    assora::rect $layer $x1 $y1 $x2 $y2
    assora::pin $name $layer $x1 $y1 $x2 $y2 [expr {[lsearch $order $name] + 1}]
}
