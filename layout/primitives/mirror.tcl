# Current mirror generator
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] wiring.tcl]
source [file join [file dirname [info script]] mosrow.tcl]
source [file join [file dirname [info script]] guardring.tcl]

namespace eval assora::mirror {
    # ring kind per device
    variable rings {nfet_01v8 ptap pfet_01v8 ntap}
}

# finger legs left to right, D for the diode and O for the output
# Every drain column inside the row serves the two fingers beside it, so both legs are laid
# out in pairs of fingers. A leg with an odd finger count takes one row end for its single
# finger: the diode the left end, the output the right end. The diode pairs are spread
# evenly over the pair slots, centred as far as the slot count allows.
proc assora::mirror::pattern {units ratio} {
    foreach {name value} [list units $units ratio $ratio] {
        if {![string is integer -strict $value]} {
            error "mirror: $name must be a whole number, got '$value'"
        }
    }
    if {$units < 1} { error "mirror: units must be at least 1, got $units" }
    if {$ratio < 1} { error "mirror: ratio must be at least 1, got $ratio" }
    set outputs [expr {$units * $ratio}]
    set diode_pairs [expr {$units / 2}]
    set output_pairs [expr {$outputs / 2}]
    set slots [expr {$diode_pairs + $output_pairs}]

    # place diode pairs among the slots
    set order [lrepeat $slots O]
    for {set i 0} {$i < $diode_pairs} {incr i} {
        lset order [expr {(2 * $i + 1) * $slots / (2 * $diode_pairs)}] D
    }

    set legs {}
    if {$units % 2} { lappend legs D }
    foreach leg $order { lappend legs $leg $leg }
    if {$outputs % 2} { lappend legs O }
    return $legs
}

# geometry in nm; shapes are {layer x1 y1 x2 y2 net} for drawing and the estimate
proc assora::mirror::geometry {device w l units ratio {dummies 1}} {
    variable rings
    if {![dict exists $rings $device]} {
        error "mirror: unknown device '$device'"
    }
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "mirror: dummies must be a whole number, got '$dummies'"
    }
    set legs [pattern $units $ratio]
    set fingers [llength $legs]
    set row [assora::mosrow::geometry $device $w $l $fingers $dummies]

    set gates [dict get $row gates]
    set lift [dict get $row lift]
    set first $dummies
    set last [expr {$first + $fingers - 1}]

    # column nets: the row starts on a drain when the diode has a single finger
    set nets {}
    for {set k 0} {$k <= $gates} {incr k} {
        set j [expr {min(max($k, $first), $last + 1) - $first}]
        if {($j + $units) % 2 == 0} {
            lappend nets S
        } else {
            set leg [lindex $legs [expr {$j < $fingers ? $j : $j - 1}]]
            lappend nets [expr {$leg eq "D" ? "IN" : "OUT"}]
        }
    }
    set left_net [lindex $nets 0]
    set right_net [lindex $nets end]

    # device layers; a dummy gate takes the net of the column it is tied to
    set gate_nets {}
    for {set k 0} {$k < $gates} {incr k} {
        lappend gate_nets [expr {$k < $first ? $left_net : ($k > $last ? $right_net : "IN")}]
    }
    set shapes [assora::mosrow::device_shapes $row $nets $gate_nets]

    # gate strap, its metal1 widened over the diode columns at the row ends
    set cy1 [expr {$w + 220 + $lift}]
    set cy2 [expr {$w + 390 + $lift}]
    lassign [dict get $row gate_x] mx1 mx2
    set sources {}
    set diodes {}
    set outputs {}
    for {set k $first} {$k <= $last + 1} {incr k} {
        set xc [expr {[assora::mosrow::column_x $row $k] + 85}]
        switch [lindex $nets $k] {
            S { lappend sources $xc }
            IN { lappend diodes $xc }
            OUT { lappend outputs $xc }
        }
    }
    foreach xc $diodes {
        set mx1 [expr {min($mx1, $xc - 130)}]
        set mx2 [expr {max($mx2, $xc + 130)}]
    }
    lappend shapes {*}[assora::mosrow::strap_shapes $row IN $mx1 $mx2]

    # source columns down, diode drains up in metal1 to the gate strap, output drains to metal2
    for {set k $first} {$k <= $last + 1} {incr k} {
        set x [assora::mosrow::column_x $row $k]
        set xc [expr {$x + 85}]
        switch [lindex $nets $k] {
            S {
                lappend shapes [list metal1 [expr {$x - 30}] -650 [expr {$x + 200}] $w S]
            }
            IN {
                lappend shapes [list metal1 [expr {$xc - 130}] 0 [expr {$xc + 130}] [expr {$cy2 + 30}] IN]
            }
            OUT {
                lappend shapes [list metal1 [expr {$xc - 130}] 0 [expr {$xc + 130}] $w OUT]
                lappend shapes [list via1 [expr {$xc - 130}] 30 [expr {$xc + 130}] [expr {$w - 30}] OUT]
                lappend shapes [list metal2 [expr {$xc - 130}] 0 [expr {$xc + 130}] [expr {$w + 1000}] OUT]
            }
        }
    }

    # source bar in metal1, output bar in metal2
    set source_bar [list [expr {[lindex $sources 0] - 115}] -650 [expr {[lindex $sources end] + 115}] -250]
    set output_bar [list [expr {[lindex $outputs 0] - 130}] [expr {$w + 600}] \
        [expr {[lindex $outputs end] + 130}] [expr {$w + 1000}]]
    lappend shapes [list metal1 {*}$source_bar S]
    lappend shapes [list metal2 {*}$output_bar OUT]

    # outline and the ring around it
    lassign [dict get $row bbox] ox1 oy1 ox2 oy2
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        set ox1 [expr {min($ox1, $x1)}]
        set oy1 [expr {min($oy1, $y1)}]
        set ox2 [expr {max($ox2, $x2)}]
        set oy2 [expr {max($oy2, $y2)}]
    }
    set ring [assora::guardring::geometry [dict get $rings $device] $ox1 $oy1 $ox2 $oy2]

    dict set g device $device
    dict set g w $w
    dict set g l $l
    dict set g units $units
    dict set g ratio $ratio
    dict set g dummies $dummies
    dict set g legs $legs
    dict set g column_nets $nets
    dict set g row $row
    dict set g row_shapes $shapes
    dict set g bbox [list $ox1 $oy1 $ox2 $oy2]
    dict set g ring $ring
    dict set g ports [list \
        IN metal1 [list $mx1 [expr {$cy1 - 30}] $mx2 [expr {$cy2 + 30}]] \
        OUT metal2 $output_bar \
        S metal1 $source_bar]
    dict set g shapes [concat $shapes [assora::guardring::shapes $ring B]]
    dict set g nets {IN OUT S}
    return $g
}

# draw the row into NAME_mirror, place it in NAME with its ring and ports
proc assora::mirror::draw {name device w l units ratio {dummies 1}} {
    set g [geometry $device $w $l $units $ratio $dummies]

    # row subcell
    set row_cell ${name}_mirror
    load $row_cell -silent
    foreach shape [dict get $g row_shapes] {
        lassign $shape layer x1 y1 x2 y2
        assora::rect $layer $x1 $y1 $x2 $y2
    }

    # instance, ring and ports in the top cell
    load $name -silent
    box values 0 0 0 0
    getcell $row_cell child 0 0 parent 0 0
    identify mirror
    set ring [assora::guardring::draw [dict get $g ring kind] {*}[dict get $g bbox]]
    set index 1
    foreach {net layer box} [dict get $g ports] {
        assora::rect $layer {*}$box
        assora::pin $net $layer {*}$box $index
        incr index
    }
    lassign [dict get $ring outer] rx1 ry1 rx2 ry2
    lassign [dict get $ring metal1] ma mb
    set side [list [expr {$rx1 + $ma}] [expr {$ry1 + $mb}] [expr {$rx1 + $mb}] [expr {$ry2 - $mb}]]
    assora::pin B metal1 {*}$side $index
    return $g
}

# wiring capacitance per net in fF, as Magic extracts it: the sum of its capacitors
# A p-tap ring ties the substrate, so its net B is the substrate's.
proc assora::mirror::estimate {g} {
    if {![dict exists $g shapes] || [llength [dict get $g shapes]] == 0} {
        error "mirror: geometry has no shapes"
    }
    set substrate ""
    if {[dict exists $g ring] && [dict get $g ring kind] eq "ptap"} {
        set substrate B
    }
    set shapes [dict get $g shapes]
    set present [lsort -unique [lmap shape $shapes {lindex $shape 5}]]
    set nets [expr {[dict exists $g nets] ? [dict get $g nets] : $present}]
    foreach net $nets {
        if {$net ni $present} {
            error "mirror: no shapes on net '$net'"
        }
    }
    return [assora::wiring::totals $shapes $nets $substrate]
}

# estimate straight from the generator's arguments, for benches
proc assora::mirror::estimate_for {device w l units ratio {dummies 1}} {
    return [estimate [geometry $device $w $l $units $ratio $dummies]]
}
