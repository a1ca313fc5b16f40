# MOS row generator
source [file join [file dirname [info script]] draw.tcl]

namespace eval assora::mosrow {
    # layer set per device: gate, diffusion, diffusion contact, needs n-well
    variable layers {
        nfet_01v8     {nfet    ndiff ndc 0}
        nfet_01v8_lvt {nfetlvt ndiff ndc 0}
        pfet_01v8     {pfet    pdiff pdc 1}
    }
}

# geometry of a row in nm; no drawing, so tests and estimates can use it
proc assora::mosrow::geometry {device w l fingers dummies} {
    variable layers
    if {![dict exists $layers $device]} {
        error "mosrow: unknown device '$device'"
    }
    foreach {name value} [list w $w l $l fingers $fingers dummies $dummies] {
        if {![string is integer -strict $value] || $value < 0} {
            error "mosrow: $name must be a whole number, got '$value'"
        }
    }
    set minw [expr {$device eq "nfet_01v8_lvt" ? 420 : 420}]
    if {$w < $minw} { error "mosrow: finger width $w nm is below $minw nm" }
    set minl [expr {$device eq "nfet_01v8_lvt" ? 150 : 150}]
    if {$l < $minl} { error "mosrow: length $l nm is below $minl nm" }
    if {$fingers < 1} { error "mosrow: at least one finger" }
    if {$w % 10 || $l % 10} { error "mosrow: width and length must be multiples of 10 nm" }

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
    lassign [dict get $layers $device] gate diff contact well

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

# draw the row into the current cell at the origin, return its geometry
proc assora::mosrow::draw {device w l fingers dummies} {
    variable layers
    set g [geometry $device $w $l $fingers $dummies]
    lassign [dict get $layers $device] gatelayer difflayer contact well
    set pitch [dict get $g pitch]
    set gates [dict get $g gates]
    lassign [dict get $g diff] dx1 dy1 dx2 dy2
    set lift [dict get $g lift]
    set drop [dict get $g drop]
    set tie [expr {-360 - $drop}]

    # diffusion and well
    assora::rect $difflayer $dx1 $dy1 $dx2 $dy2
    if {$well} {
        assora::rect nwell [expr {$dx1 - 180}] [expr {$dy1 - 180}] [expr {$dx2 + 180}] [expr {$dy2 + 180}]
    }

    # gates, with the active ones reaching up to the strap
    set first [dict get $g dummies]
    set last [expr {$first + $fingers - 1}]
    for {set k 0} {$k < $gates} {incr k} {
        set x [gate_x $g $k]
        assora::rect poly $x -130 [expr {$x + $l}] 0
        assora::rect $gatelayer $x 0 [expr {$x + $l}] $w
        if {$k >= $first && $k <= $last} {
            assora::rect poly $x $w [expr {$x + $l}] [expr {$w + 140}]
        } else {
            assora::rect poly $x $w [expr {$x + $l}] [expr {$w + 130}]
            set xc [expr {$x + $l / 2}]
            assora::rect pc [expr {$xc - 85}] $tie [expr {$xc + 85}] [expr {-190 - $drop}]
        }
    }

    # dummy pads, one bar per end
    # Neighbouring dummies share a bar because separate pads sit closer than poly.2 allows below L = 210 nm.
    set half [expr {max(135, $l / 2)}]
    foreach {k1 k2} [list 0 [expr {$first - 1}] [expr {$last + 1}] [expr {$gates - 1}]] {
        if {$k2 < $k1} continue
        set px1 [expr {[gate_x $g $k1] + $l / 2 - $half}]
        set px2 [expr {[gate_x $g $k2] + $l / 2 + $half}]
        assora::rect poly $px1 [expr {-440 - $drop}] $px2 -110
    }

    # gate strap: poly bar, contact, li and metal1
    set bx1 [expr {[gate_x $g $first] - 60}]
    set bx2 [expr {[gate_x $g $last] + $l + 60}]
    set cy1 [expr {$w + 220 + $lift}]
    set cy2 [expr {$w + 390 + $lift}]
    assora::rect poly $bx1 [expr {$w + 140}] $bx2 [expr {$cy2 + 80}]
    assora::rect pc [expr {$bx1 + 50}] $cy1 [expr {$bx2 - 50}] $cy2
    assora::rect li [expr {$bx1 - 30}] $cy1 [expr {$bx2 + 30}] $cy2
    assora::rect viali [expr {$bx1 + 50}] $cy1 [expr {$bx2 - 50}] $cy2
    set extra [expr {max(10, (370 - ($bx2 - $bx1)) / 2)}]
    set extra [assora::ongrid $extra]
    set mx1 [expr {$bx1 - $extra}]
    set mx2 [expr {$bx2 + $extra}]
    assora::rect metal1 $mx1 [expr {$cy1 - 30}] $mx2 [expr {$cy2 + 30}]
    dict set g gate_x [list $mx1 $mx2]

    # source and drain columns
    set sources {}
    set drains {}
    for {set k 0} {$k <= $gates} {incr k} {
        set x [column_x $g $k]
        set role [column_role $g $k]
        set xc [expr {$x + 85}]
        assora::rect $contact $x 60 [expr {$x + 170}] [expr {$w - 60}]
        if {[string match tie_* $role]} {
            assora::rect li $x $tie [expr {$x + 170}] [expr {$w + 20}]
            continue
        }
        set bottom [expr {($k == $first || $k == $last + 1) && $dummies > 0 ? $tie : -20}]
        assora::rect li $x $bottom [expr {$x + 170}] [expr {$w + 20}]
        assora::rect viali $x 60 [expr {$x + 170}] [expr {$w - 60}]
        if {$role eq "source"} {
            assora::rect metal1 [expr {$x - 30}] -650 [expr {$x + 200}] $w
            lappend sources $xc
        } else {
            assora::rect metal1 [expr {$xc - 130}] 0 [expr {$xc + 130}] $w
            assora::rect via1 [expr {$xc - 130}] 30 [expr {$xc + 130}] [expr {$w - 30}]
            assora::rect metal2 [expr {$xc - 130}] 0 [expr {$xc + 130}] [expr {$w + 1000}]
            lappend drains $xc
        }
    }

    # dummy ties along the bottom in li
    if {$dummies > 0} {
        set top [expr {-190 - $drop}]
        assora::rect li [column_x $g 0] $tie [expr {[column_x $g $first] + 170}] $top
        assora::rect li [column_x $g [expr {$last + 1}]] $tie [expr {[column_x $g $gates] + 170}] $top
    }

    # source bar in metal1, drain bar in metal2
    set sx1 [expr {[lindex $sources 0] - 115}]
    set sx2 [expr {[lindex $sources end] + 115}]
    assora::rect metal1 $sx1 -650 $sx2 -250
    dict set g source_x [list $sx1 $sx2]
    if {[llength $drains]} {
        set rx1 [expr {[lindex $drains 0] - 130}]
        set rx2 [expr {[lindex $drains end] + 130}]
        assora::rect metal2 $rx1 [expr {$w + 600}] $rx2 [expr {$w + 1000}]
        dict set g drain_x [list $rx1 $rx2]
    }
    return $g
}

# draw a row as its own cell
proc assora::mosrow::cell {name device w l fingers dummies} {
    load $name -silent
    set g [draw $device $w $l $fingers $dummies]
    return $g
}
