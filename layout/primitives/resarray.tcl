# Resistor and switch array generator
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] mosrow.tcl]
source [file join [file dirname [info script]] guardring.tcl]
source [file join [file dirname [info script]] switch_model.tcl]

namespace eval assora::resarray {
    # xpc head length and the length that extraction adds to the drawn body
    variable head 2160
    variable extracted_extra 160

    # res_high_po body capacitance, fF/um2, and the cap corner factor
    variable body_cap 0.106
    variable cap_factor {tt 1.0 ss_hot 1.19 ff_cold 0.81}

    # wiring couplings per geometry, as the wiring model takes seconds on a large array
    variable coupling_cache
    array set coupling_cache {}
}

# geometry in nm: legs are model lengths, fingers the switch finger count per leg
proc assora::resarray::geometry {legs fingers side {width 350} {finger_w 1000} {switch_l 150}} {
    variable head
    variable extracted_extra
    if {[llength $legs] < 1} { error "resarray: no legs" }
    if {[llength $fingers] != [llength $legs]} {
        error "resarray: [llength $legs] legs but [llength $fingers] switch finger counts"
    }
    if {$side ni {b c}} { error "resarray: side must be b or c, got '$side'" }
    if {$width != 350} { error "resarray: only 350 nm legs are supported, got '$width'" }
    foreach length $legs {
        if {![string is integer -strict $length] || $length % 5} {
            error "resarray: leg length must be whole nm on the 5 nm grid, got '$length'"
        }
        if {$length - $extracted_extra < 500} {
            error "resarray: leg length $length nm is below [expr {$extracted_extra + 500}] nm"
        }
    }

    # switch rows, one band per leg and one dummy band at each end
    set rows {}
    set row_width 0
    foreach count $fingers {
        set row [assora::mosrow::geometry pfet_01v8 $finger_w $switch_l $count 1]
        lappend rows $row
        set row_width [expr {max($row_width, [lindex [dict get $row bbox] 2])}]
    }
    set pitch [expr {$finger_w + 2000}]
    set count [llength $legs]

    # ring around the switch column, legs to its right
    set ring_box [list -700 $pitch $row_width [expr {($count + 1) * $pitch}]]
    set ring [assora::guardring::geometry ntap {*}$ring_box]
    lassign [dict get $ring bbox] wx1 wy1 wx2 wy2
    set leg_x [assora::ongrid [expr {$wx2 + 1200}]]

    # band k holds leg k-1; its diffusion, leg centre and strip
    set bands {}
    for {set k 0} {$k <= $count + 1} {incr k} {
        set diff_y [expr {$k * $pitch + 650}]
        set centre [expr {$diff_y + $finger_w + 800}]
        if {$k == 0} {
            set length [lindex $legs 0]
        } elseif {$k == $count + 1} {
            set length [lindex $legs end]
        } else {
            set length [lindex $legs [expr {$k - 1}]]
        }
        set body [expr {$length - $extracted_extra}]
        lappend bands [dict create diff_y $diff_y centre $centre length $length body $body \
            left $leg_x right [expr {$leg_x + 2 * $head + $body}] dummy [expr {$k == 0 || $k == $count + 1}]]
    }
    set far_x 0
    foreach band $bands {
        set far_x [expr {max($far_x, [dict get $band right])}]
    }
    set far_x [expr {$far_x + 400}]
    lassign [dict get $ring outer] ox1
    set near_x [expr {$ox1 - 900}]
    set gate_end [expr {$near_x - 800}]

    dict set g legs $legs
    dict set g fingers $fingers
    dict set g side $side
    dict set g width $width
    dict set g finger_w $finger_w
    dict set g switch_l $switch_l
    dict set g pitch $pitch
    dict set g rows $rows
    dict set g ring $ring
    dict set g ring_box $ring_box
    dict set g bands $bands
    dict set g near_x $near_x
    dict set g far_x $far_x
    dict set g gate_end $gate_end
    dict set g near [expr {$side eq "c" ? "C" : "B"}]
    dict set g far [expr {$side eq "c" ? "B" : "C"}]
    dict set g bbox [list [expr {$gate_end}] [lindex [dict get $ring bbox] 1] [expr {$far_x + 400}] \
        [expr {max([lindex [dict get $ring bbox] 3], ($count + 2) * $pitch + 650)}]]
    dict set g wires [wires $g]
    return $g
}

# wires outside the switch rows as {layer x1 y1 x2 y2 net}
proc assora::resarray::wires {g} {
    variable head
    set wires {}
    set near [dict get $g near]
    set far [dict get $g far]
    set near_x [dict get $g near_x]
    set far_x [dict get $g far_x]
    set gate_end [dict get $g gate_end]
    set bands [dict get $g bands]
    set count [llength [dict get $g legs]]
    set first [lindex $bands 1]
    set last [lindex $bands $count]

    # contact heads of every leg
    set k 0
    foreach band $bands {
        set c [dict get $band centre]
        if {[dict get $band dummy]} {
            set left_net DUMMY$k
            set right_net DUMMY$k
        } else {
            set left_net L[expr {$k - 1}]
            set right_net $far
        }
        foreach {x net} [list [dict get $band left] $left_net [expr {[dict get $band right] - $head}] $right_net] {
            lappend wires [list li $x [expr {$c - 175}] [expr {$x + $head}] [expr {$c + 175}] $net]
            lappend wires [list metal1 [expr {$x + 140}] [expr {$c - 145}] [expr {$x + $head - 140}] [expr {$c + 145}] $net]
        }
        if {[dict get $band dummy]} {
            lappend wires [list metal1 [expr {[dict get $band left] + 140}] [expr {$c - 145}] \
                [expr {[dict get $band right] - 140}] [expr {$c + 145}] DUMMY$k]
        }
        incr k
    }

    # per leg: drain strap to the head, far strap, source and gate stubs
    for {set i 0} {$i < $count} {incr i} {
        set band [lindex $bands [expr {$i + 1}]]
        set row [lindex [dict get $g rows] $i]
        set y [dict get $band diff_y]
        set c [dict get $band centre]
        lassign [dict get $row drain_x] dx1 dx2
        lassign [dict get $row drain_bar] by1 by2
        lappend wires [list metal2 $dx2 [expr {$y + $by1}] [expr {[dict get $band left] + $head - 140}] [expr {$y + $by2}] L$i]
        lappend wires [list metal2 [expr {[dict get $band right] - $head + 140}] [expr {$c - 200}] $far_x [expr {$c + 200}] $far]
        lassign [dict get $row source_bar] sy1 sy2
        lassign [dict get $row source_x] sx1 sx2
        lappend wires [list metal1 -630 [expr {$y + $sy1}] $sx1 [expr {$y + $sy2}] $near]
        lappend wires [list metal2 [expr {$near_x}] [expr {$y + $sy1}] -310 [expr {$y + $sy2}] $near]
        lassign [dict get $row gate_bar] gy1 gy2
        lassign [dict get $row gate_x] gx1 gx2
        set gc [expr {$y + ($gy1 + $gy2) / 2}]
        lappend wires [list metal1 -630 [expr {$y + $gy1}] $gx1 [expr {$y + $gy2}] G$i]
        lappend wires [list metal1 -630 [expr {$gc - 160}] -310 [expr {$gc + 160}] G$i]
        lappend wires [list metal2 $gate_end [expr {$gc - 130}] -310 [expr {$gc + 130}] G$i]
    }

    # near bus in metal3, far bus in metal2
    set bottom [expr {[dict get $first diff_y] - 650}]
    set top [expr {max([dict get $last diff_y] - 250, $bottom + 800)}]
    lappend wires [list metal3 $near_x $bottom [expr {$near_x + 400}] $top $near]
    lappend wires [list metal2 $far_x [expr {[dict get $first centre] - 200}] [expr {$far_x + 400}] \
        [expr {[dict get $last centre] + 200}] $far]
    return $wires
}

# draw into the current cell; switch rows become subcells named after it
proc assora::resarray::draw {name legs fingers side {width 350} {finger_w 1000} {switch_l 150}} {
    variable head
    set g [geometry $legs $fingers $side $width $finger_w $switch_l]
    set count [llength $legs]

    # switch rows as subcells
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set row_cell ${name}_switch$i
        load $row_cell -silent
        assora::mosrow::draw pfet_01v8 $finger_w $switch_l [lindex $fingers $i] 1
    }
    load $name -silent
    for {set i 0} {$i < $count} {incr i} {
        set y [dict get [lindex [dict get $g bands] [expr {$i + 1}]] diff_y]
        box values 0 0 0 0
        getcell ${name}_switch$i child 0 0 parent 0 [assora::iu $y]
        identify switch$i
    }

    # legs: body and contact heads
    foreach band [dict get $g bands] {
        set c [dict get $band centre]
        set x [dict get $band left]
        set right [dict get $band right]
        assora::rect xpc $x [expr {$c - 175}] [expr {$x + $head}] [expr {$c + 175}]
        assora::rect xhrpoly [expr {$x + $head}] [expr {$c - 175}] [expr {$right - $head}] [expr {$c + 175}]
        assora::rect xpc [expr {$right - $head}] [expr {$c - 175}] $right [expr {$c + 175}]
        foreach hx [list $x [expr {$right - $head}]] {
            assora::rect viali [expr {$hx + 200}] [expr {$c - 85}] [expr {$hx + $head - 200}] [expr {$c + 85}]
        }
        if {![dict get $band dummy]} {
            foreach hx [list $x [expr {$right - $head}]] {
                assora::rect via1 [expr {$hx + 200}] [expr {$c - 130}] [expr {$hx + $head - 200}] [expr {$c + 130}]
            }
        }
    }

    # wires
    foreach wire [dict get $g wires] {
        lassign $wire layer x1 y1 x2 y2
        assora::rect $layer $x1 $y1 $x2 $y2
    }

    # vias of the stubs and buses
    set near_x [dict get $g near_x]
    set far_x [dict get $g far_x]
    for {set i 0} {$i < $count} {incr i} {
        set band [lindex [dict get $g bands] [expr {$i + 1}]]
        set row [lindex [dict get $g rows] $i]
        set y [dict get $band diff_y]
        lassign [dict get $row source_bar] sy1 sy2
        assora::rect via1 -600 [expr {$y + $sy1 + 70}] -340 [expr {$y + $sy2 - 70}]
        assora::rect via2 [expr {$near_x + 50}] [expr {$y + $sy1 + 50}] [expr {$near_x + 350}] [expr {$y + $sy2 - 50}]
        lassign [dict get $row gate_bar] gy1 gy2
        set gc [expr {$y + ($gy1 + $gy2) / 2}]
        assora::rect via1 -600 [expr {$gc - 130}] -340 [expr {$gc + 130}]
    }

    # n-tap ring that ties the switch wells
    set ring [assora::guardring::draw ntap {*}[dict get $g ring_box]]

    # ports: buses, gates and the well tie
    set index 1
    foreach wire [dict get $g wires] {
        lassign $wire layer x1 y1 x2 y2 net
        if {$layer eq "metal3" || ($layer eq "metal2" && $x1 == $far_x)} {
            assora::pin $net $layer $x1 $y1 $x2 $y2 $index
            incr index
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set row [lindex [dict get $g rows] $i]
        set y [dict get [lindex [dict get $g bands] [expr {$i + 1}]] diff_y]
        lassign [dict get $row gate_bar] gy1 gy2
        set gc [expr {$y + ($gy1 + $gy2) / 2}]
        set x [dict get $g gate_end]
        assora::pin G$i metal2 $x [expr {$gc - 130}] [expr {$x + 260}] [expr {$gc + 130}] $index
        incr index
    }
    lassign [dict get $ring outer] rx1 ry1 rx2 ry2
    lassign [dict get $ring metal1] m1 m2
    assora::pin VDD metal1 [expr {$rx1 + $m1}] [expr {$ry1 + $m1}] [expr {$rx1 + $m2}] [expr {$ry2 - $m1}] $index
    return $g
}

# figures of the switch model at a corner
proc assora::resarray::switch_figures {corner} {
    set table $assora::switch_model::corners
    if {![dict exists $table $corner]} {
        error "resarray: no switch model for corner '$corner'"
    }
    return [dict get $table $corner]
}

# switch on-resistance in ohm for a total width in um
proc assora::resarray::ron {corner width vgate vchannel vbody} {
    foreach {name value} [list width $width vgate $vgate vchannel $vchannel vbody $vbody] {
        if {![string is double -strict $value]} {
            error "resarray: $name must be a number, got '$value'"
        }
    }
    if {$width <= 0} { error "resarray: switch width must be positive, got $width" }
    if {$vbody < $vchannel} { error "resarray: body $vbody V below the channel at $vchannel V" }
    set m [switch_figures $corner]
    set vt [expr {[dict get $m vt0] + [dict get $m gamma] * (sqrt(0.8 + $vbody - $vchannel) - sqrt(0.8))}]
    set overdrive [expr {$vchannel - $vgate - $vt}]
    if {$overdrive < 0.1} {
        error "resarray: switch overdrive [format %.3f $overdrive] V is below the 0.1 V that the fit covers"
    }
    return [expr {([dict get $m a] / $overdrive + [dict get $m rc]) / $width}]
}

# leg resistance in ohm from the kit model: body sheet, head and length
proc assora::resarray::leg_ohms {length corner} {
    set sheet [dict get {tt 325.0 ss_hot 370.0 ff_cold 277.0} $corner]
    set weff [leg_width $corner]
    set l [expr {$length / 1000.0}]
    return [expr {$sheet * ($l + 0.247) / $weff + 345.8312 / ($weff + 0.1558)}]
}

# effective width in um of a 0.35 um leg: the kit model's width bias, its
# narrow-width term below 0.69 um, and the poly CD of the FET corner
proc assora::resarray::leg_width {corner} {
    set polycd [dict get {tt 0.0 ss_hot 5.5e-9 ff_cold -5.5e-9} $corner]
    return [expr {0.35 - 0.001 + $polycd * 2e6 - 0.0672 * (0.69 - 0.35) + 2 * $polycd}]
}

# smallest even finger count per leg that keeps the switch under a share of its leg at tt
# An even count ties both dummies of a row to its bus side, so the leg node, which an off
# leg hangs on the far node, carries no dummy gate and no shorted-dummy diffusion.
proc assora::resarray::size_switches {legs share {finger_w 1000} {vchannel 1.45} {vdd 1.8}} {
    set fingers {}
    foreach length $legs {
        set target [expr {$share * [leg_ohms $length tt]}]
        set count 2
        while {[ron tt [expr {$count * $finger_w / 1000.0}] 0 $vchannel $vdd] > $target} {
            incr count 2
        }
        lappend fingers $count
    }
    return $fingers
}

# wiring couplings in fF between the nets of an array, with the dummy legs tied to a p-tap
# ring around it as in the selector
proc assora::resarray::couplings {g} {
    variable coupling_cache
    set key [list [dict get $g legs] [dict get $g fingers] [dict get $g side] [dict get $g width] \
        [dict get $g finger_w] [dict get $g switch_l]]
    if {![info exists coupling_cache($key)]} {
        set ring [assora::guardring::geometry ptap {*}[dict get $g bbox]]
        set coupling_cache($key) [assora::wiring::couplings [ring_shapes $g $ring] VSS]
    }
    return $coupling_cache($key)
}

# wiring capacitance per net in fF, to every other net
proc assora::resarray::wire_caps {g} {
    set caps [dict create]
    dict for {pair value} [couplings $g] {
        foreach net $pair {
            dict set caps $net [expr {([dict exists $caps $net] ? [dict get $caps $net] : 0.0) + $value}]
        }
    }
    return $caps
}

# device capacitance of one switch row's sides in fF, with the drawn diffusion of each side
# The kit's pfet takes the gate edges out of a terminal's perimeter before it applies the
# junction sidewall, and its gate-edge junction is part of the overlap figure, so only the
# edges away from a gate count as perimeter here.
proc assora::resarray::row_caps {row corner on} {
    set m [switch_figures $corner]
    set w [expr {[dict get $row w] / 1000.0}]
    set fingers [dict get $row fingers]
    set gates [dict get $row gates]
    set sides [dict create near {cap 0.0 area 0.0 perimeter 0.0 edge 0.0 dummies 0} \
        leg {cap 0.0 area 0.0 perimeter 0.0 edge 0.0 dummies 0}]

    # junctions of every diffusion region, dummy columns with the column they are tied to
    for {set k 0} {$k <= $gates} {incr k} {
        set role [assora::mosrow::column_role $row $k]
        set end [expr {$k == 0 || $k == $gates}]
        set width [expr {$end ? 0.265 : 0.28}]
        set side [expr {$role eq "source" || $role eq "tie_source" ? "near" : "leg"}]
        dict with sides $side {
            set area [expr {$area + $width * $w}]
            set perimeter [expr {$perimeter + 2 * ($width + $w)}]
            set edge [expr {$edge + 2 * $width + ($end ? $w : 0.0)}]
            if {[string match tie_* $role]} {
                incr dummies
            }
        }
    }

    # gate overlap of every finger terminal, more at the bus side, which the model takes for
    # the drain, the channel when on, and the dummies
    # The channel figure is per terminal with both terminals driven, as the on leg moves them.
    set terminal [expr {$fingers * $w * [dict get $m overlap]}]
    if {$on} {
        set terminal [expr {$terminal + $fingers * $w * [dict get $m channel]}]
    }
    foreach side {near leg} {
        set drain [expr {$side eq "near" ? $fingers * $w * [dict get $m drain] : 0.0}]
        dict with sides $side {
            set cap [expr {$terminal + $drain + $dummies * $w * [dict get $m dummy] \
                + [dict get $m junction_area] * $area + [dict get $m junction_perimeter] * $edge}]
        }
    }
    dict set sides w $w
    return $sides
}

# junction that the extracted netlist adds on a net with shorted dummies, in fF
# Magic's netlist gives one shorted dummy the whole drawn diffusion of its net as a terminal,
# and every shorted dummy of that net only one of its two shares, end or inner column.
proc assora::resarray::dummy_lump {corner area perimeter dummies w} {
    if {$dummies == 0} {
        return 0.0
    }
    set m [switch_figures $corner]
    set area [expr {$area - $dummies * 0.2025 * $w}]
    set edge [expr {$perimeter - $w - $dummies * (0.405 + 0.5 * $w)}]
    return [expr {[dict get $m junction_area] * $area + [dict get $m junction_perimeter] * $edge}]
}

# leg body capacitance in fF, half at each end as in the kit model
proc assora::resarray::body_cap {length corner} {
    variable body_cap
    variable cap_factor
    return [expr {$body_cap * [leg_width $corner] * ($length / 1000.0 + 2.08) * [dict get $cap_factor $corner]}]
}

# capacitance in fF at node B and node C with leg 'code' on, the other node held
# Every capacitance counts with the square of the share of the driven node's signal across
# it: the held node, the supplies and the gate lines carry none, an off leg's node moves with
# the node at its resistor end, and the on leg's node divides between both nodes.
proc assora::resarray::node_caps {g corner code {vchannel 1.45} {vdd ""}} {
    if {$vdd eq ""} {
        set vdd [dict get {tt 1.8 ss_hot 1.62 ff_cold 1.98} $corner]
    }
    set count [llength [dict get $g legs]]
    if {![string is integer -strict $code] || $code < 0 || $code >= $count} {
        error "resarray: code '$code' is not one of the $count legs"
    }
    set near_net [dict get $g near]
    set far_net [dict get $g far]

    # devices: both sides of every switch, with the dummy lump of its leg side
    set near_area 0.0
    set near_perimeter 0.0
    set near_dummies 0
    set near_cap 0.0
    set legs {}
    for {set i 0} {$i < $count} {incr i} {
        set row [lindex [dict get $g rows] $i]
        set caps [row_caps $row $corner [expr {$i == $code}]]
        set w [dict get $caps w]
        set near_cap [expr {$near_cap + [dict get $caps near cap]}]
        set near_area [expr {$near_area + [dict get $caps near area]}]
        set near_perimeter [expr {$near_perimeter + [dict get $caps near perimeter]}]
        incr near_dummies [dict get $caps near dummies]
        lappend legs [expr {[dict get $caps leg cap] \
            + [dummy_lump $corner [dict get $caps leg area] [dict get $caps leg perimeter] [dict get $caps leg dummies] $w]}]
    }
    set near_cap [expr {$near_cap + [dummy_lump $corner $near_area $near_perimeter $near_dummies $w]}]

    # divider of the on leg: its node's share of node B and of node C
    set row [lindex [dict get $g rows] $code]
    set rleg [leg_ohms [lindex [dict get $g legs] $code] $corner]
    set rs [ron $corner [expr {[dict get $row fingers] * [dict get $row w] / 1000.0}] 0 $vchannel $vdd]
    set to_near [expr {$rleg / ($rleg + $rs)}]

    set result [dict create]
    foreach node [list $near_net $far_net] {
        set near [expr {$node eq $near_net ? 1.0 : 0.0}]
        set far [expr {1.0 - $near}]
        set share [dict create $near_net $near $far_net $far]
        for {set i 0} {$i < $count} {incr i} {
            dict set share L$i [expr {$i == $code ? $near * $to_near + $far * (1.0 - $to_near) : $far}]
        }

        # wiring
        set total 0.0
        dict for {pair value} [couplings $g] {
            lassign $pair a b
            set across [expr {([dict exists $share $a] ? [dict get $share $a] : 0.0) \
                - ([dict exists $share $b] ? [dict get $share $b] : 0.0)}]
            set total [expr {$total + $value * $across * $across}]
        }

        # devices, and the leg bodies half at each end
        set total [expr {$total + $near * $near * $near_cap}]
        for {set i 0} {$i < $count} {incr i} {
            set leg [dict get $share L$i]
            set body [expr {[body_cap [lindex [dict get $g legs] $i] $corner] / 2}]
            set total [expr {$total + $leg * $leg * ([lindex $legs $i] + $body) + $far * $far * $body}]
        }
        dict set result $node $total
    }
    return $result
}

# node C capacitance in fF of both switch sides at tt, worst over the given codes
proc assora::resarray::side_estimates {legs fingers codes} {
    set result [dict create]
    foreach side {b c} {
        set g [geometry $legs $fingers $side]
        set worst 0.0
        foreach code $codes {
            set worst [expr {max($worst, [dict get [node_caps $g tt $code] C])}]
        }
        dict set result $side $worst
    }
    return $result
}

# the side whose worst node C capacitance is smaller
proc assora::resarray::choose_side {legs fingers codes} {
    set estimates [side_estimates $legs $fingers $codes]
    return [expr {[dict get $estimates c] <= [dict get $estimates b] ? "c" : "b"}]
}

# tie the dummy legs to a p-tap ring drawn around the array, in metal1
proc assora::resarray::tie_dummies {g ring} {
    foreach shape [tie_shapes $g $ring VSS] {
        assora::rect {*}[lrange $shape 0 4]
    }
}

# every rectangle that draw paints as {layer x1 y1 x2 y2 net}
# Nets are the buses, L<i> and G<i> per leg, VDD for the wells and their ring, DUMMY<k>
# for the dummy legs and R<k> for each resistor body.
proc assora::resarray::shapes {g} {
    variable head
    set near [dict get $g near]
    set far [dict get $g far]
    set near_x [dict get $g near_x]
    set bands [dict get $g bands]
    set count [llength [dict get $g legs]]
    set shapes {}

    # switch rows at their bands
    for {set i 0} {$i < $count} {incr i} {
        set y [dict get [lindex $bands [expr {$i + 1}]] diff_y]
        set nets [dict create S $near D L$i G G$i B VDD]
        foreach shape [assora::mosrow::shapes [lindex [dict get $g rows] $i]] {
            lassign $shape layer x1 y1 x2 y2 net
            lappend shapes [list $layer $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}] [dict get $nets $net]]
        }
    }

    # legs: heads, body and the cuts in the heads
    set k 0
    foreach band $bands {
        set c [dict get $band centre]
        set x [dict get $band left]
        set right [dict get $band right]
        if {[dict get $band dummy]} {
            set nets [list DUMMY$k DUMMY$k]
        } else {
            set nets [list L[expr {$k - 1}] $far]
        }
        lappend shapes [list xhrpoly [expr {$x + $head}] [expr {$c - 175}] [expr {$right - $head}] \
            [expr {$c + 175}] R$k]
        foreach hx [list $x [expr {$right - $head}]] net $nets {
            set cx1 [expr {$hx + 200}]
            set cx2 [expr {$hx + $head - 200}]
            lappend shapes [list xpc $hx [expr {$c - 175}] [expr {$hx + $head}] [expr {$c + 175}] $net]
            lappend shapes [list viali $cx1 [expr {$c - 85}] $cx2 [expr {$c + 85}] $net]
            if {![dict get $band dummy]} {
                lappend shapes [list via1 $cx1 [expr {$c - 130}] $cx2 [expr {$c + 130}] $net]
            }
        }
        incr k
    }

    # wires, then the vias of the stubs and buses
    lappend shapes {*}[dict get $g wires]
    for {set i 0} {$i < $count} {incr i} {
        set y [dict get [lindex $bands [expr {$i + 1}]] diff_y]
        set row [lindex [dict get $g rows] $i]
        lassign [dict get $row source_bar] sy1 sy2
        lassign [dict get $row gate_bar] gy1 gy2
        set gc [expr {$y + ($gy1 + $gy2) / 2}]
        lappend shapes [list via1 -600 [expr {$y + $sy1 + 70}] -340 [expr {$y + $sy2 - 70}] $near]
        lappend shapes [list via2 [expr {$near_x + 50}] [expr {$y + $sy1 + 50}] [expr {$near_x + 350}] \
            [expr {$y + $sy2 - 50}] $near]
        lappend shapes [list via1 -600 [expr {$gc - 130}] -340 [expr {$gc + 130}] G$i]
    }

    # n-tap ring of the switch wells
    lappend shapes {*}[assora::guardring::shapes [dict get $g ring] VDD]
    return $shapes
}

# the metal1 straps that tie the dummy legs to the ring, as shapes on the ring's net
proc assora::resarray::tie_shapes {g ring net} {
    lassign [dict get $ring outer] rx1 ry1 rx2 ry2
    lassign [dict get $ring metal1] m1 m2
    set bands [dict get $g bands]
    set x [expr {[dict get [lindex $bands 0] left] + 140}]
    set low [lindex $bands 0]
    set high [lindex $bands end]
    return [list \
        [list metal1 $x [expr {$ry1 + $m1}] [expr {$x + 290}] [expr {[dict get $low centre] + 145}] $net] \
        [list metal1 $x [expr {[dict get $high centre] - 145}] [expr {$x + 290}] [expr {$ry2 - $m1}] $net]]
}

# shapes of an array in a p-tap ring on VSS, with the dummy legs tied to it
proc assora::resarray::ring_shapes {g ring} {
    if {[dict get $ring kind] ne "ptap"} {
        error "resarray: the dummy legs tie to a ptap ring, got '[dict get $ring kind]'"
    }
    set shapes [lmap shape [shapes $g] {
        if {[string match DUMMY* [lindex $shape 5]]} {
            lset shape 5 VSS
        }
        set shape
    }]
    lappend shapes {*}[assora::guardring::shapes $ring VSS] {*}[tie_shapes $g $ring VSS]
    return $shapes
}

# wiring capacitance in fF of the two buses as Magic extracts it
# With a p-tap ring, the ring is the substrate on net VSS and the dummy legs are tied to it.
proc assora::resarray::estimate {g {ring ""}} {
    if {$ring eq ""} {
        set shapes [shapes $g]
        set substrate ""
    } else {
        set shapes [ring_shapes $g $ring]
        set substrate VSS
    }
    return [assora::wiring::totals $shapes [list [dict get $g near] [dict get $g far]] $substrate]
}

# estimate of an array from the draw arguments
proc assora::resarray::estimate_for {legs fingers side {width 350} {finger_w 1000} {switch_l 150}} {
    return [estimate [geometry $legs $fingers $side $width $finger_w $switch_l]]
}

# estimate of an array of the default leg and switch sizes, with a p-tap ring drawn around
# its bbox and the dummies tied to it
proc assora::resarray::estimate_in_ring {legs fingers side {clearance ""} {ring_width 410}} {
    set g [geometry $legs $fingers $side]
    set ring [assora::guardring::geometry ptap {*}[dict get $g bbox] $clearance $ring_width]
    return [estimate $g $ring]
}
