# MOS row generator
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] wiring.tcl]
source [file join [file dirname [info script]] guardring.tcl]

namespace eval assora::mosrow {
    # layer set per device: gate, diffusion, diffusion contact, needs n-well
    variable layers {
        nfet_01v8     {nfet    ndiff ndc 0}
        nfet_01v8_lvt {nfetlvt ndiff ndc 0}
        pfet_01v8     {pfet    pdiff pdc 1}
    }

    # clearance of the body ring and of the deep n-well ring of an isolated row, nm
    variable body_clearance 500
    variable isolation_clearance 970
}

# geometry of a row in nm; no drawing, so tests and estimates can use it
proc assora::mosrow::geometry {device w l fingers dummies {isolation ""}} {
    variable layers
    variable body_clearance
    variable isolation_clearance
    if {![dict exists $layers $device]} {
        error "mosrow: unknown device '$device'"
    }
    foreach {name value} [list w $w l $l fingers $fingers dummies $dummies] {
        if {![string is integer -strict $value] || $value < 0} {
            error "mosrow: $name must be a whole number, got '$value'"
        }
    }
    if {$isolation ni {"" iso}} {
        error "mosrow: isolation must be iso or left out, got '$isolation'"
    }
    set minw [expr {$device eq "nfet_01v8_lvt" ? 420 : 420}]
    if {$w < $minw} { error "mosrow: finger width $w nm is below $minw nm" }
    set minl [expr {$device eq "nfet_01v8_lvt" ? 150 : 150}]
    if {$l < $minl} { error "mosrow: length $l nm is below $minl nm" }
    if {$fingers < 1} { error "mosrow: at least one finger" }
    if {$w % 10 || $l % 10} { error "mosrow: width and length must be multiples of 10 nm" }
    lassign [dict get $layers $device] gate diff contact well
    if {$isolation eq "iso" && $well} {
        error "mosrow: only an nfet row can sit in an isolated p-well, not $device"
    }

    set pitch [expr {$l + 280}]
    set gates [expr {$fingers + 2 * $dummies}]
    set columns [expr {$gates + 1}]
    set diffx2 [expr {250 + $gates * $pitch}]
    dict set g device $device
    dict set g w $w
    dict set g l $l
    dict set g fingers $fingers
    dict set g dummies $dummies
    dict set g pitch $pitch
    dict set g gates $gates
    dict set g columns $columns
    dict set g diff [list 0 0 $diffx2 $w]

    # shift poly contacts away from the diffusion of a pfet row
    # They must keep 235 nm from p-diffusion (licon.9 with psdm.5a) against 190 nm from n-diffusion.
    set lift [expr {$well ? 15 : 0}]
    set drop [expr {$well ? 45 : 0}]
    dict set g lift $lift
    dict set g drop $drop

    # bars and outline
    dict set g source_bar [list -650 -250]
    dict set g drain_bar [list [expr {$w + 600}] [expr {$w + 1000}]]
    dict set g gate_bar [list [expr {$w + 190 + $lift}] [expr {$w + 420 + $lift}]]
    dict set g well $well
    set margin [expr {$well ? 180 : 0}]
    dict set g bbox [list [expr {-$margin}] -650 [expr {$diffx2 + $margin}] [expr {$w + 1000}]]

    # isolated p-well: body ring, then the deep n-well ring around it
    dict set g isolation $isolation
    if {$isolation eq "iso"} {
        set body [assora::guardring::geometry ptap {*}[dict get $g bbox] $body_clearance]
        set ring [assora::guardring::geometry iso {*}[dict get $body outer] $isolation_clearance]
        dict set g body $body
        dict set g ring $ring
        dict set g bbox [dict get $ring bbox]
    }
    return [extents $g]
}

# metal extents of the gate strap, source bar and drain bar, and the column centres
proc assora::mosrow::extents {g} {
    set first [dict get $g dummies]
    set last [expr {$first + [dict get $g fingers] - 1}]
    set l [dict get $g l]
    set bx1 [expr {[gate_x $g $first] - 60}]
    set bx2 [expr {[gate_x $g $last] + $l + 60}]
    set extra [assora::ongrid [expr {max(10, (370 - ($bx2 - $bx1)) / 2)}]]
    dict set g gate_x [list [expr {$bx1 - $extra}] [expr {$bx2 + $extra}]]
    set sources {}
    set drains {}
    for {set k $first} {$k <= $last + 1} {incr k} {
        set xc [expr {[column_x $g $k] + 85}]
        if {[column_role $g $k] eq "source"} {
            lappend sources $xc
        } else {
            lappend drains $xc
        }
    }
    dict set g sources $sources
    dict set g drains $drains
    dict set g source_x [list [expr {[lindex $sources 0] - 115}] [expr {[lindex $sources end] + 115}]]
    dict set g drain_x [list [expr {[lindex $drains 0] - 130}] [expr {[lindex $drains end] + 130}]]
    return $g
}

# x of the left edge of gate k and of the contact of column k
proc assora::mosrow::gate_x {g k} {
    return [expr {265 + $k * [dict get $g pitch]}]
}
proc assora::mosrow::column_x {g k} {
    return [expr {40 + $k * [dict get $g pitch]}]
}

# role of column k: source, drain, or dummy tied to source or drain
proc assora::mosrow::column_role {g k} {
    set dummies [dict get $g dummies]
    set fingers [dict get $g fingers]
    if {$k < $dummies} {
        return tie_source
    }
    if {$k > $dummies + $fingers} {
        return [expr {$fingers % 2 ? "tie_drain" : "tie_source"}]
    }
    return [expr {($k - $dummies) % 2 ? "drain" : "source"}]
}

# net of column k, and of gate k: a dummy takes the net of the column it is tied to
proc assora::mosrow::column_net {g k} {
    return [expr {[column_role $g $k] in {source tie_source} ? "S" : "D"}]
}
proc assora::mosrow::gate_net {g k} {
    set first [dict get $g dummies]
    set last [expr {$first + [dict get $g fingers] - 1}]
    if {$k < $first} {
        return [column_net $g $k]
    }
    if {$k > $last} {
        return [column_net $g [expr {$k + 1}]]
    }
    return G
}

# the device layers of a row as {layer x1 y1 x2 y2 net}: diffusion, well, gates and
# dummy pads, and the contacted li columns, with a net given per column and per gate
proc assora::mosrow::device_shapes {g column_nets gate_nets} {
    variable layers
    lassign [dict get $layers [dict get $g device]] gatelayer difflayer contact well
    set w [dict get $g w]
    set l [dict get $g l]
    set dummies [dict get $g dummies]
    set gates [dict get $g gates]
    lassign [dict get $g diff] dx1 dy1 dx2 dy2
    set drop [dict get $g drop]
    set tie [expr {-360 - $drop}]
    set first $dummies
    set last [expr {$first + [dict get $g fingers] - 1}]
    set shapes {}

    # diffusion, one piece per column, and well
    for {set k 0} {$k <= $gates} {incr k} {
        set x1 [expr {$k == 0 ? $dx1 : [gate_x $g [expr {$k - 1}]] + $l}]
        set x2 [expr {$k == $gates ? $dx2 : [gate_x $g $k]}]
        lappend shapes [list $difflayer $x1 $dy1 $x2 $dy2 [lindex $column_nets $k]]
    }
    if {$well} {
        lappend shapes [list nwell [expr {$dx1 - 180}] [expr {$dy1 - 180}] [expr {$dx2 + 180}] [expr {$dy2 + 180}] B]
    }

    # gates, with the active ones reaching up to the strap
    for {set k 0} {$k < $gates} {incr k} {
        set x [gate_x $g $k]
        set net [lindex $gate_nets $k]
        lappend shapes [list poly $x -130 [expr {$x + $l}] 0 $net]
        lappend shapes [list $gatelayer $x 0 [expr {$x + $l}] $w $net]
        if {$k >= $first && $k <= $last} {
            lappend shapes [list poly $x $w [expr {$x + $l}] [expr {$w + 140}] $net]
        } else {
            lappend shapes [list poly $x $w [expr {$x + $l}] [expr {$w + 130}] $net]
            set xc [expr {$x + $l / 2}]
            lappend shapes [list pc [expr {$xc - 85}] $tie [expr {$xc + 85}] [expr {-190 - $drop}] $net]
        }
    }

    # dummy pads, one bar per end
    # Neighbouring dummies share a bar because separate pads sit closer than poly.2 allows below L = 210 nm.
    set half [expr {max(135, $l / 2)}]
    foreach {k1 k2} [list 0 [expr {$first - 1}] [expr {$last + 1}] [expr {$gates - 1}]] {
        if {$k2 < $k1} continue
        set px1 [expr {[gate_x $g $k1] + $l / 2 - $half}]
        set px2 [expr {[gate_x $g $k2] + $l / 2 + $half}]
        lappend shapes [list poly $px1 [expr {-440 - $drop}] $px2 -110 [lindex $gate_nets $k1]]
    }

    # contacted columns; a dummy's column reaches down to the tie in li
    for {set k 0} {$k <= $gates} {incr k} {
        set x [column_x $g $k]
        set net [lindex $column_nets $k]
        lappend shapes [list $contact $x 60 [expr {$x + 170}] [expr {$w - 60}] $net]
        if {$k < $first || $k > $last + 1} {
            lappend shapes [list li $x $tie [expr {$x + 170}] [expr {$w + 20}] $net]
            continue
        }
        set bottom [expr {($k == $first || $k == $last + 1) && $dummies > 0 ? $tie : -20}]
        lappend shapes [list li $x $bottom [expr {$x + 170}] [expr {$w + 20}] $net]
        lappend shapes [list viali $x 60 [expr {$x + 170}] [expr {$w - 60}] $net]
    }

    # dummy ties along the bottom in li
    if {$dummies > 0} {
        set top [expr {-190 - $drop}]
        lappend shapes [list li [column_x $g 0] $tie [expr {[column_x $g $first] + 170}] $top [lindex $column_nets 0]]
        lappend shapes [list li [column_x $g [expr {$last + 1}]] $tie [expr {[column_x $g $gates] + 170}] $top \
            [lindex $column_nets end]]
    }
    return $shapes
}

# the gate strap as shapes: poly bar, contact, li, and metal1 from mx1 to mx2
proc assora::mosrow::strap_shapes {g net mx1 mx2} {
    set w [dict get $g w]
    set l [dict get $g l]
    set lift [dict get $g lift]
    set first [dict get $g dummies]
    set last [expr {$first + [dict get $g fingers] - 1}]
    set bx1 [expr {[gate_x $g $first] - 60}]
    set bx2 [expr {[gate_x $g $last] + $l + 60}]
    set cy1 [expr {$w + 220 + $lift}]
    set cy2 [expr {$w + 390 + $lift}]
    return [list \
        [list poly $bx1 [expr {$w + 140}] $bx2 [expr {$cy2 + 80}] $net] \
        [list pc [expr {$bx1 + 50}] $cy1 [expr {$bx2 - 50}] $cy2 $net] \
        [list li [expr {$bx1 - 30}] $cy1 [expr {$bx2 + 30}] $cy2 $net] \
        [list viali [expr {$bx1 + 50}] $cy1 [expr {$bx2 - 50}] $cy2 $net] \
        [list metal1 $mx1 [expr {$cy1 - 30}] $mx2 [expr {$cy2 + 30}] $net]]
}

# every drawn rectangle as {layer x1 y1 x2 y2 net}
# Nets are D, G, S, B for the body (the substrate of a plain nfet row) and NW for the deep n-well ring.
proc assora::mosrow::shapes {g} {
    set w [dict get $g w]
    set l [dict get $g l]
    set gates [dict get $g gates]
    set lift [dict get $g lift]
    set first [dict get $g dummies]
    set last [expr {$first + [dict get $g fingers] - 1}]

    # device layers
    set column_nets {}
    for {set k 0} {$k <= $gates} {incr k} {
        lappend column_nets [column_net $g $k]
    }
    set gate_nets {}
    for {set k 0} {$k < $gates} {incr k} {
        lappend gate_nets [gate_net $g $k]
    }
    set shapes [device_shapes $g $column_nets $gate_nets]

    # gate strap
    lappend shapes {*}[strap_shapes $g G {*}[dict get $g gate_x]]

    # source columns down to the source bar, drain columns up to the drain bar
    for {set k $first} {$k <= $last + 1} {incr k} {
        set x [column_x $g $k]
        set xc [expr {$x + 85}]
        if {[column_role $g $k] eq "source"} {
            lappend shapes [list metal1 [expr {$x - 30}] -650 [expr {$x + 200}] $w S]
        } else {
            lappend shapes [list metal1 [expr {$xc - 130}] 0 [expr {$xc + 130}] $w D]
            lappend shapes [list via1 [expr {$xc - 130}] 30 [expr {$xc + 130}] [expr {$w - 30}] D]
            lappend shapes [list metal2 [expr {$xc - 130}] 0 [expr {$xc + 130}] [expr {$w + 1000}] D]
        }
    }

    # source bar in metal1, drain bar in metal2
    lassign [dict get $g source_x] sx1 sx2
    lassign [dict get $g drain_x] rx1 rx2
    lappend shapes [list metal1 $sx1 -650 $sx2 -250 S]
    lappend shapes [list metal2 $rx1 [expr {$w + 600}] $rx2 [expr {$w + 1000}] D]

    # isolated p-well up to the deep n-well ring, with both rings
    # GDS has no p-well layer; the paint lets an extraction of the .mag itself find the body.
    if {[dict get $g isolation] eq "iso"} {
        lappend shapes {*}[assora::guardring::shapes [dict get $g body] B]
        lappend shapes {*}[assora::guardring::shapes [dict get $g ring] NW]
        lappend shapes [list pwell {*}[dict get $g ring well_inner] B]
    }
    return $shapes
}

# draw the row into the current cell at the origin, return its geometry
proc assora::mosrow::draw {device w l fingers dummies {isolation ""}} {
    set g [geometry $device $w $l $fingers $dummies $isolation]
    foreach shape [shapes $g] {
        assora::rect {*}[lrange $shape 0 4]
    }
    return $g
}

# draw a row as its own cell
proc assora::mosrow::cell {name device w l fingers dummies {isolation ""}} {
    load $name -silent
    set g [draw $device $w $l $fingers $dummies $isolation]
    return $g
}

# the row's substrate net: B for a plain nfet row, "" (untied) under a well
proc assora::mosrow::substrate {g} {
    return [expr {[dict get $g well] || [dict get $g isolation] eq "iso" ? "" : "B"}]
}

# wiring capacitance in fF between each pair of the row's nets, as Magic extracts it
proc assora::mosrow::couplings {g} {
    return [assora::wiring::couplings [shapes $g] [substrate $g]]
}

# wiring capacitance in fF of D, G, S and the body (and NW when isolated), as Magic extracts it
proc assora::mosrow::estimate {g} {
    set nets {D G S B}
    if {[dict get $g isolation] eq "iso"} {
        lappend nets NW
    }
    return [assora::wiring::totals [shapes $g] $nets [substrate $g]]
}

# estimate of a row from the draw arguments
proc assora::mosrow::estimate_for {device w l fingers dummies {isolation ""}} {
    return [estimate [geometry $device $w $l $fingers $dummies $isolation]]
}

# estimate of a row inside a p-tap or n-tap ring on net B, from the arguments of both draws
proc assora::mosrow::estimate_in_ring {device w l fingers dummies kind {clearance ""} {width 410}} {
    if {$kind ni {ptap ntap}} {
        error "mosrow: a row sits in a ptap or ntap ring, got '$kind'; an isolated row brings its own rings"
    }
    set g [geometry $device $w $l $fingers $dummies]
    set ring [assora::guardring::geometry $kind {*}[dict get $g bbox] $clearance $width]
    set substrate [expr {$kind eq "ptap" ? "B" : ""}]
    set shapes [concat [shapes $g] [assora::guardring::shapes $ring B]]
    return [assora::wiring::totals $shapes {D G S B} $substrate]
}

# label D, G and S on the row's bars, then the body on a ring's left side, or B and NW of an isolated row
proc assora::mosrow::pins {row {ring ""}} {
    lassign [dict get $row drain_x] dx1 dx2
    lassign [dict get $row drain_bar] dy1 dy2
    lassign [dict get $row gate_x] gx1 gx2
    lassign [dict get $row gate_bar] gy1 gy2
    lassign [dict get $row source_x] sx1 sx2
    lassign [dict get $row source_bar] sy1 sy2
    assora::pin D metal2 $dx1 $dy1 $dx2 $dy2 1
    assora::pin G metal1 $gx1 $gy1 $gx2 $gy2 2
    assora::pin S metal1 $sx1 $sy1 $sx2 $sy2 3
    if {[dict exists $row body]} {
        assora::guardring::pin [dict get $row body] B 4
        assora::guardring::pin [dict get $row ring] NW 5
    } else {
        assora::guardring::pin $ring B 4
    }
}

# draw a sample row inside its own guard ring with its ports
proc assora::mosrow::draw_in_ring {device w l fingers dummies kind {clearance ""} {width 410}} {
    set row [draw $device $w $l $fingers $dummies]
    set ring [assora::guardring::draw $kind {*}[dict get $row bbox] $clearance $width]
    pins $row $ring
    return [list $row $ring]
}

