# MIM capacitor array generator
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] wiring.tcl]

namespace eval assora::mimcap {
    # Unit sides are held to the 2 to 30 um of the kit's own cap_mim_m3_1 cells
    # (sky130A.tcl in libs.tech/magic), tighter than the 1 um of capm.1.
    variable side_min 2000
    variable side_max 30000

    # metal3 around capm, capm to capm, mimcc inset in capm, strap and tab sizes, nm
    # The gap is 1.2 um, not the 0.84 um of capm.2a, because metal4 straps across
    # a 0.84 um gap fail Magic's met4.5a check next to the wide top plates.
    variable enclosure 140
    variable gap 1200
    variable inset 80
    variable strap 2000
    variable tab 2000

    # Nominal model, C = ca (w + dw) (l + dw) in fF/um2 and um, from
    # $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
    # with sw_cap_mim_ca and sw_cap_mim_dw of parameters_cap_nom.spice beside it.
    variable model_ca 2.0
    variable model_dw 0.15
}

# check one whole positive number
proc assora::mimcap::check_count {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "mimcap: $name must be a whole number of at least 1, got '$value'"
    }
}

# check one unit side in nm
proc assora::mimcap::check_side {name value} {
    variable side_min
    variable side_max
    if {![string is integer -strict $value] || $value % 5} {
        error "mimcap: $name must be whole nm on the 5 nm grid, got '$value'"
    }
    if {$value < $side_min || $value > $side_max} {
        error "mimcap: $name $value nm is outside $side_min to $side_max nm"
    }
}

# units_x by units_y capm units of unit_w by unit_l nm on one metal3 plate, in nm
# with the plate's lower-left corner at the origin
# Each unit's metal4 top plate is strapped to its neighbours. TOP leaves on a
# metal4 tab at the left of the first row and BOT on a metal3 tab at the right.
proc assora::mimcap::geometry {units_x units_y unit_w unit_l} {
    variable enclosure
    variable gap
    variable inset
    variable strap
    variable tab
    check_count units_x $units_x
    check_count units_y $units_y
    check_side unit_w $unit_w
    check_side unit_l $unit_l

    # capm units, row by row
    set units {}
    for {set j 0} {$j < $units_y} {incr j} {
        for {set i 0} {$i < $units_x} {incr i} {
            set x [expr {$enclosure + $i * ($unit_w + $gap)}]
            set y [expr {$enclosure + $j * ($unit_l + $gap)}]
            lappend units [list $x $y [expr {$x + $unit_w}] [expr {$y + $unit_l}]]
        }
    }
    set width [expr {2 * $enclosure + $units_x * $unit_w + ($units_x - 1) * $gap}]
    set height [expr {2 * $enclosure + $units_y * $unit_l + ($units_y - 1) * $gap}]
    set half [expr {$strap / 2}]
    set row [expr {$enclosure + $unit_l / 2}]
    set row [expr {$row - $row % 5}]

    # bottom plate and its tab
    set wires [list [list metal3 0 0 $width $height BOT]]
    lappend wires [list metal3 $width [expr {$row - $half}] [expr {$width + $tab}] [expr {$row + $half}] BOT]

    # top plates, straps between neighbours and the tab
    foreach unit $units {
        lappend wires [list metal4 {*}$unit TOP]
    }
    for {set j 0} {$j < $units_y} {incr j} {
        for {set i 0} {$i < $units_x} {incr i} {
            lassign [lindex $units [expr {$j * $units_x + $i}]] x1 y1 x2 y2
            set cx [expr {($x1 + $x2) / 2}]
            set cx [expr {$cx - $cx % 5}]
            set cy [expr {($y1 + $y2) / 2}]
            set cy [expr {$cy - $cy % 5}]
            if {$i < $units_x - 1} {
                lappend wires [list metal4 $x2 [expr {$cy - $half}] [expr {$x2 + $gap}] [expr {$cy + $half}] TOP]
            }
            if {$j < $units_y - 1} {
                lappend wires [list metal4 [expr {$cx - $half}] $y2 [expr {$cx + $half}] [expr {$y2 + $gap}] TOP]
            }
        }
    }
    lappend wires [list metal4 [expr {-$tab}] [expr {$row - $half}] $enclosure [expr {$row + $half}] TOP]

    dict set g units_x $units_x
    dict set g units_y $units_y
    dict set g unit_w $unit_w
    dict set g unit_l $unit_l
    dict set g units $units
    dict set g contacts [lmap unit $units {
        lassign $unit x1 y1 x2 y2
        list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }]
    dict set g wires $wires
    dict set g top_pin [list [expr {-$tab}] [expr {$row - $half}] 0 [expr {$row + $half}]]
    dict set g bot_pin [list $width [expr {$row - $half}] [expr {$width + $tab}] [expr {$row + $half}]]
    dict set g bbox [list [expr {-$tab}] 0 [expr {$width + $tab}] $height]
    return $g
}

# draw into the current cell with TOP and BOT as ports 1 and 2
proc assora::mimcap::draw {units_x units_y unit_w unit_l} {
    set g [geometry $units_x $units_y $unit_w $unit_l]

    # plates and straps
    foreach wire [dict get $g wires] {
        lassign $wire layer x1 y1 x2 y2
        assora::rect $layer $x1 $y1 $x2 $y2
    }

    # capm under each top plate, then its contact
    foreach unit [dict get $g units] contact [dict get $g contacts] {
        box values {*}[lmap value $unit {assora::iu $value}]
        paint mimcap
        assora::rect mimcc {*}$contact
    }

    # ports on the tabs
    assora::pin TOP metal4 {*}[dict get $g top_pin] 1
    assora::pin BOT metal3 {*}[dict get $g bot_pin] 2
    return $g
}

# device capacitance in fF at the nominal model, per unit and in total
proc assora::mimcap::device {g} {
    variable model_ca
    variable model_dw
    set w [expr {[dict get $g unit_w] / 1000.0}]
    set l [expr {[dict get $g unit_l] / 1000.0}]
    set count [expr {[dict get $g units_x] * [dict get $g units_y]}]
    set unit [expr {$model_ca * ($w + $model_dw) * ($l + $model_dw)}]
    return [dict create count $count w $w l $l unit $unit total [expr {$count * $unit}]]
}

# wiring capacitance in fF for each pair of nets, substrate as SUB
proc assora::mimcap::wiring {wires} {
    set caps [dict create]
    dict for {pair value} [assora::wiring::couplings $wires] {
        dict set caps [lsort [lmap net $pair {expr {$net eq "" ? "SUB" : $net}}]] $value
    }
    return $caps
}

# wiring capacitance per signal net in fF, its capacitors to every other net summed
# The MIM itself is left out, because Magic writes it as a device and not as wiring.
proc assora::mimcap::estimate {g} {
    return [assora::wiring::totals [dict get $g wires] {TOP BOT}]
}

# estimate and device capacitance from the generator arguments
proc assora::mimcap::estimate_for {units_x units_y unit_w unit_l} {
    return [estimate [geometry $units_x $units_y $unit_w $unit_l]]
}

proc assora::mimcap::device_for {units_x units_y unit_w unit_l} {
    return [device [geometry $units_x $units_y $unit_w $unit_l]]
}
