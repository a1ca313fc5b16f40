# Matched pair generator
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] wiring.tcl]
source [file join [file dirname [info script]] mosrow.tcl]
source [file join [file dirname [info script]] guardring.tcl]

namespace eval assora::pair {
    variable patterns {abab abba 2x2}

    # layer order for painting, so that contacts land on their residues
    variable paint_order {nwell ndiff pdiff nfet nfetlvt pfet poly ndc pdc pc li viali metal1 via1 metal2}
}

# list the finger groups of each row as {device count}, one or two fingers around a drain
proc assora::pair::rows {pattern units} {
    set row {}
    switch -- $pattern {
        abab {
            if {$units % 2} {
                lappend row {A 1}
                for {set i 0} {$i < ($units - 1) / 2} {incr i} {
                    lappend row {B 2} {A 2}
                }
                lappend row {B 1}
            } else {
                for {set i 0} {$i < $units / 2} {incr i} {
                    lappend row {A 2} {B 2}
                }
            }
            return [list $row]
        }
        abba {
            for {set i 0} {$i < $units / 4} {incr i} {
                lappend row {A 2} {B 2} {B 2} {A 2}
            }
            return [list $row]
        }
        2x2 {
            set half [expr {$units / 2}]
            return [list [concat [block A $half left] [block B $half right]] \
                [concat [block B $half left] [block A $half right]]]
        }
    }
    error "pair: unknown pattern '$pattern'"
}

# group a device's fingers at one end of a row, the odd one outermost
proc assora::pair::block {device count side} {
    set groups {}
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend groups [list $device 2]
    }
    if {$count % 2} {
        if {$side eq "left"} {
            set groups [linsert $groups 0 [list $device 1]]
        } else {
            lappend groups [list $device 1]
        }
    }
    return $groups
}

# derive the column roles and finger devices of a row
# A finger has its source on one side and its drain on the other, so the two fingers
# beside a drain column belong to one device and only source columns separate A from B.
proc assora::pair::columns {groups} {
    set roles {}
    set fingers {}
    set index 0
    foreach group $groups {
        lassign $group device size
        if {$size == 2} {
            if {![llength $roles]} {
                lappend roles S
            }
            lappend fingers $device $device
            lappend roles D$device S
        } elseif {$index == 0} {
            lappend roles D$device S
            lappend fingers $device
        } else {
            lappend fingers $device
            lappend roles D$device
        }
        incr index
    }
    return [list $roles $fingers]
}

proc assora::pair::check {device w l units pattern dummies} {
    variable patterns
    if {![dict exists $assora::mosrow::layers $device]} {
        error "pair: unknown device '$device'"
    }
    foreach {name value} [list w $w l $l units $units dummies $dummies] {
        if {![string is integer -strict $value] || $value < 0} {
            error "pair: $name must be a whole number, got '$value'"
        }
    }
    if {$w < 420} { error "pair: finger width $w nm is below 420 nm" }
    if {$l < 150} { error "pair: length $l nm is below 150 nm" }
    if {$w % 10 || $l % 10} { error "pair: width and length must be multiples of 10 nm" }
    if {$units < 1} { error "pair: at least one unit per device" }
    if {$dummies < 1} { error "pair: at least one dummy at each end" }
    if {$pattern ni $patterns} {
        error "pair: unknown pattern '$pattern', expected one of [join $patterns {, }]"
    }
    if {$pattern eq "abba" && $units % 4} {
        error "pair: abba needs a multiple of 4 units, got $units"
    }
    if {$pattern eq "2x2" && $units % 2} {
        error "pair: 2x2 needs an even number of units, got $units"
    }
}

# build the geometry in nm, every shape as {layer x1 y1 x2 y2 net}, without drawing
#
# Both devices see the same wire length and the same vias. Every gate group gets the same
# strap, contact and li stub, and every stub runs up past both gate lines, so a stub is as
# long whichever line it lands on. Every drain column runs down past both drain tracks for
# the same reason. The lines and tracks of A and B span the same width. An abab row and a
# 2x2 are their own mirror image with A and B swapped, and an abba row is its own mirror
# image, so the rest of each device's wiring is a reflection of the other's or of its own.
proc assora::pair::geometry {device w l units pattern {dummies 1}} {
    check $device $w $l $units $pattern $dummies
    lassign [dict get $assora::mosrow::layers $device] gatelayer difflayer contact well
    set pitch [expr {$l + 280}]
    set lift [expr {$well ? 15 : 0}]
    set drop [expr {$well ? 45 : 0}]
    set groups [rows $pattern $units]

    # widen the straps of single fingers outwards to hold a contact
    # Contacts stay 95 nm inside a strap's inner edges, so that neighbouring NPC keeps
    # npc.2 spacing whatever contact squares Magic cuts. Where the widening comes within
    # 210 nm of the dummy gate, the straps are raised clear of the dummy's end cap.
    set widen [expr {max(0, 315 - $l)}]
    set single 0
    foreach row $groups {
        foreach group $row {
            if {[lindex $group 1] == 1} { set single 1 }
        }
    }
    set raise [expr {$single && 280 - $widen < 210 ? 200 : 0}]

    # place strap, contact and gate lines above a row, source bar and drain tracks below
    set strap_y [expr {$w + 140 + $raise}]
    set contact_y [expr {$w + 220 + $lift + $raise}]
    set strap_top [expr {$contact_y + 250}]
    set gate_tracks [list GA $strap_top GB [expr {$strap_top + 400}]]
    set top [expr {$strap_top + 660}]
    set source_bar {-650 -250}
    set drain_tracks {DA -1310 DB -1710}
    set bottom -1740
    set tie [expr {-360 - $drop}]

    set fingers [llength [lindex [columns [lindex $groups 0]] 1]]
    set gates [expr {$fingers + 2 * $dummies}]
    set right [expr {250 + $gates * $pitch}]
    set row_pitch [expr {$top - $bottom + 500}]

    dict set g device $device
    dict set g w $w
    dict set g l $l
    dict set g units $units
    dict set g pattern $pattern
    dict set g dummies $dummies
    dict set g pitch $pitch
    dict set g gates $gates
    dict set g raise $raise
    dict set g right $right

    # extend the tracks past the outer columns, and in a 2x2 out to the joiners
    set x1 [expr {40 + $dummies * $pitch - 75}]
    set x2 [expr {$right - $x1}]
    set joiners {}
    if {[llength $groups] > 1} {
        set offset -860
        foreach kind {S D G} {
            dict set joiners $kind [list $offset [expr {$right - $offset - 260}]]
            incr offset -560
        }
    }

    set shapes {}
    set orders {}
    set rowlist {}
    set pins {}
    set sources {A {length 0 vias 0} B {length 0 vias 0}}
    set y0 0
    foreach row $groups {
        lassign [columns $row] roles fingerlist
        lappend orders [join $fingerlist ""]
        set last [expr {$dummies + [llength $roles] - 1}]

        # name the column nets, dummies taking the net of the column beside them
        set nets {}
        for {set k 0} {$k <= $gates} {incr k} {
            set role [lindex $roles [expr {min(max($k - $dummies, 0), [llength $roles] - 1)}]]
            lappend nets $role
        }

        # lay the diffusion between the gates, and the gates
        for {set k 0} {$k <= $gates} {incr k} {
            set dx1 [expr {$k == 0 ? 0 : 265 + ($k - 1) * $pitch + $l}]
            set dx2 [expr {$k == $gates ? $right : 265 + $k * $pitch}]
            lappend shapes [list $difflayer $dx1 $y0 $dx2 [expr {$y0 + $w}] [lindex $nets $k]]
        }
        if {$well} {
            lappend shapes [list nwell -180 [expr {$y0 - 180}] [expr {$right + 180}] [expr {$y0 + $w + 180}] B]
        }
        for {set k 0} {$k < $gates} {incr k} {
            set x [expr {265 + $k * $pitch}]
            set f [expr {$k - $dummies}]
            if {$f >= 0 && $f < $fingers} {
                set net G[lindex $fingerlist $f]
                set poly_top $strap_y
            } else {
                set net [lindex $nets [expr {$k < $dummies ? 0 : $gates}]]
                set poly_top [expr {$w + 130}]
            }
            lappend shapes [list $gatelayer $x $y0 [expr {$x + $l}] [expr {$y0 + $w}] $net]
            lappend shapes [list poly $x [expr {$y0 - 130}] [expr {$x + $l}] $y0 $net]
            lappend shapes [list poly $x [expr {$y0 + $w}] [expr {$x + $l}] [expr {$y0 + $poly_top}] $net]
        }

        # tie the dummy gates below, one pad and one li tie per end
        # Neighbouring dummies share a pad because separate pads sit closer than poly.2 allows below L = 210 nm.
        set half [expr {max(135, $l / 2)}]
        foreach {k1 k2 column lx1 lx2} [list \
                0 [expr {$dummies - 1}] 0 40 [expr {40 + $dummies * $pitch + 170}] \
                $last [expr {$gates - 1}] $gates [expr {40 + $last * $pitch}] [expr {40 + $gates * $pitch + 170}]] {
            set net [lindex $nets $column]
            set px1 [expr {265 + $k1 * $pitch + $l / 2 - $half}]
            set px2 [expr {265 + $k2 * $pitch + $l / 2 + $half}]
            lappend shapes [list poly $px1 [expr {$y0 - 440 - $drop}] $px2 [expr {$y0 - 110}] $net]
            for {set k $k1} {$k <= $k2} {incr k} {
                set xc [expr {265 + $k * $pitch + $l / 2}]
                lappend shapes [list pc [expr {$xc - 85}] [expr {$y0 + $tie}] [expr {$xc + 85}] [expr {$y0 - 190 - $drop}] $net]
            }
            lappend shapes [list li $lx1 [expr {$y0 + $tie}] $lx2 [expr {$y0 - 190 - $drop}] $net]
            set x [expr {$column == 0 ? 40 + $dummies * $pitch : $lx1}]
            lappend shapes [list li $x [expr {$y0 + $tie}] [expr {$x + 170}] [expr {$y0 - 20}] $net]
        }

        # run sources down to the bar, and drains through via1 down past both tracks
        set source_x {}
        set column_shapes {}
        for {set k 0} {$k <= $gates} {incr k} {
            set x [expr {40 + $k * $pitch}]
            set xc [expr {$x + 85}]
            set net [lindex $nets $k]
            lappend shapes [list $contact $x [expr {$y0 + 60}] [expr {$x + 170}] [expr {$y0 + $w - 60}] $net]
            if {$k < $dummies || $k > $last} {
                lappend shapes [list li $x [expr {$y0 + $tie}] [expr {$x + 170}] [expr {$y0 + $w + 20}] $net]
                continue
            }
            set column [list \
                [list li $x [expr {$y0 - 20}] [expr {$x + 170}] [expr {$y0 + $w + 20}] $net] \
                [list viali $x [expr {$y0 + 60}] [expr {$x + 170}] [expr {$y0 + $w - 60}] $net]]
            if {$net eq "S"} {
                lappend column [list metal1 [expr {$x - 30}] [expr {$y0 + [lindex $source_bar 0]}] \
                    [expr {$x + 200}] [expr {$y0 + $w}] S]
                lappend source_x $xc
            } else {
                set track [dict get $drain_tracks $net]
                lappend column \
                    [list metal1 [expr {$xc - 130}] $y0 [expr {$xc + 130}] [expr {$y0 + $w}] $net] \
                    [list via1 [expr {$xc - 130}] [expr {$y0 + 30}] [expr {$xc + 130}] [expr {$y0 + $w - 30}] $net] \
                    [list metal2 [expr {$xc - 130}] [expr {$y0 + $bottom}] [expr {$xc + 130}] [expr {$y0 + $w}] $net] \
                    [list via1 [expr {$xc - 130}] [expr {$y0 + $track}] [expr {$xc + 130}] [expr {$y0 + $track + 260}] $net]
            }
            lappend shapes {*}$column
            dict set column_shapes $k $column
        }

        # count for each finger the source column it reaches the bar through
        for {set f 0} {$f < $fingers} {incr f} {
            set name [lindex $fingerlist $f]
            set k [expr {$dummies + $f}]
            set side [expr {[lindex $nets $k] eq "S" ? $k : $k + 1}]
            foreach shape [dict get $column_shapes $side] {
                dict set sources $name [tally [dict get $sources $name] $shape]
            }
        }

        # strap each gate group and run an li stub up past both gate lines
        set f 0
        set index 0
        foreach group $row {
            lassign $group name size
            set net G$name
            set gx1 [expr {265 + ($dummies + $f) * $pitch}]
            set gx2 [expr {265 + ($dummies + $f + $size - 1) * $pitch + $l}]
            set cx1 [expr {$gx1 + 95}]
            set cx2 [expr {$gx2 - 95}]
            if {$size == 1 && $index == 0} {
                set gx1 [expr {$gx1 - $widen}]
                set cx1 [expr {$gx1 + 50}]
            } elseif {$size == 1} {
                set gx2 [expr {$gx2 + $widen}]
                set cx2 [expr {$gx2 - 50}]
            }
            set xs [expr {($cx1 + $cx2) / 2}]
            set line [dict get $gate_tracks $net]
            lappend shapes \
                [list poly $gx1 [expr {$y0 + $strap_y}] $gx2 [expr {$y0 + $strap_top}] $net] \
                [list pc $cx1 [expr {$y0 + $contact_y}] $cx2 [expr {$y0 + $contact_y + 170}] $net] \
                [list li [expr {$cx1 - 80}] [expr {$y0 + $contact_y}] [expr {$cx2 + 80}] [expr {$y0 + $contact_y + 170}] $net] \
                [list li [expr {$xs - 85}] [expr {$y0 + $contact_y}] [expr {$xs + 85}] [expr {$y0 + $top}] $net] \
                [list viali [expr {$xs - 85}] [expr {$y0 + $line + 45}] [expr {$xs + 85}] [expr {$y0 + $line + 215}] $net]
            incr f $size
            incr index
        }

        # add the gate lines, drain tracks and source bar
        foreach {net y} [concat $gate_tracks $drain_tracks] {
            lassign [track_span $joiners $net $x1 $x2] tx1 tx2
            set track [list $tx1 [expr {$y0 + $y}] $tx2 [expr {$y0 + $y + 260}]]
            lappend shapes [list metal1 {*}$track $net]
            if {$y0 == 0} {
                dict set pins $net [pin_box $net $track]
            }
        }
        if {[dict size $joiners]} {
            lassign [track_span $joiners S $x1 $x2] sx1 sx2
        } else {
            set sx1 [expr {[lindex $source_x 0] - 115}]
            set sx2 [expr {[lindex $source_x end] + 115}]
        }
        set bar [list $sx1 [expr {$y0 + [lindex $source_bar 0]}] $sx2 [expr {$y0 + [lindex $source_bar 1]}]]
        lappend shapes [list metal1 {*}$bar S]
        if {$y0 == 0} {
            dict set pins S [pin_box S $bar]
        }

        lappend rowlist [dict create y $y0 groups $row roles $roles fingers $fingerlist]
        incr y0 -$row_pitch
    }

    # join the rows of a 2x2, A's nets on the left and B's on the right
    if {[dict size $joiners]} {
        set low [expr {-$row_pitch}]
        set source_via [expr {[lindex $source_bar 0] + 70}]
        foreach {net side y} [list \
                GA 0 [dict get $gate_tracks GA] GB 1 [dict get $gate_tracks GB] \
                DA 0 [dict get $drain_tracks DA] DB 1 [dict get $drain_tracks DB] \
                S 0 $source_via S 1 $source_via] {
            set x [lindex [dict get $joiners [string index $net 0]] $side]
            lappend shapes \
                [list metal2 $x [expr {$low + $y - 30}] [expr {$x + 260}] [expr {$y + 290}] $net] \
                [list via1 $x [expr {$low + $y}] [expr {$x + 260}] [expr {$low + $y + 260}] $net] \
                [list via1 $x $y [expr {$x + 260}] [expr {$y + 260}] $net]
        }
    }

    # sum the wire length and vias of each device's gate and drain nets
    set lengths {}
    foreach name {A B} {
        set gate {length 0 vias 0}
        set drain {length 0 vias 0}
        foreach shape $shapes {
            set layer [lindex $shape 0]
            if {$layer in [list $difflayer $gatelayer nwell]} continue
            switch -- [lindex $shape 5] G$name {
                set gate [tally $gate $shape]
            } D$name {
                set drain [tally $drain $shape]
            }
        }
        dict set lengths $name [dict create gate $gate drain $drain source [dict get $sources $name]]
    }

    dict set g rows $rowlist
    dict set g order $orders
    dict set g joiners $joiners
    dict set g shapes $shapes
    dict set g lengths $lengths
    dict set g row_pitch $row_pitch
    dict set g bbox [bounds $shapes]
    dict set g pins $pins
    dict set g ring [assora::guardring::geometry [expr {$well ? "ntap" : "ptap"}] {*}[dict get $g bbox]]
    return $g
}

# put a pin patch on a track, A's at the left end, B's at the right end, the source mid-bar
proc assora::pair::pin_box {net box} {
    lassign $box x1 y1 x2 y2
    switch -- $net {
        GA - DA { return [list $x1 $y1 [expr {$x1 + 290}] $y2] }
        GB - DB { return [list [expr {$x2 - 290}] $y1 $x2 $y2] }
    }
    set xc [expr {($x1 + $x2) / 2}]
    return [list [expr {$xc - 115}] $y1 [expr {$xc + 115}] $y2]
}

# find the x span of a track, out to its own joiner in a 2x2
proc assora::pair::track_span {joiners net x1 x2} {
    if {![dict size $joiners]} {
        return [list $x1 $x2]
    }
    lassign [dict get $joiners [string index $net 0]] left right
    switch -- $net {
        S { return [list [expr {$left - 30}] [expr {$right + 290}]] }
        GA - DA { return [list [expr {$left - 30}] $x2] }
    }
    return [list $x1 [expr {$right + 290}]]
}

# add a shape to a tally, a wire by its long side and a contact as one via
proc assora::pair::tally {total shape} {
    lassign $shape layer x1 y1 x2 y2
    if {$layer in {pc ndc pdc viali via1}} {
        dict incr total vias
    } else {
        dict set total length [expr {[dict get $total length] + max($x2 - $x1, $y2 - $y1)}]
    }
    return $total
}

proc assora::pair::bounds {shapes} {
    set box {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$box eq ""} {
            set box [list $x1 $y1 $x2 $y2]
            continue
        }
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    return $box
}

# draw the devices into NAME_pair, place it in NAME with its ring, and return the geometry
proc assora::pair::draw {name device w l units pattern {dummies 1}} {
    variable paint_order
    set g [geometry $device $w $l $units $pattern $dummies]

    # paint the devices and wiring into their own cell, layer by layer
    load ${name}_pair -silent
    foreach layer $paint_order {
        foreach shape [dict get $g shapes] {
            if {[lindex $shape 0] eq $layer} {
                assora::rect {*}[lrange $shape 0 4]
            }
        }
    }

    # place the instance and its guard ring in the named cell
    load $name -silent
    box values 0 0 0 0
    getcell ${name}_pair child 0 0 parent 0 0
    identify pair
    set ring [assora::guardring::draw [dict get $g ring kind] {*}[dict get $g bbox]]

    # label the ports on patches over the top row's tracks and on the ring's left side
    set index 1
    foreach net {GA GB DA DB S} {
        set box [dict get $g pins $net]
        assora::rect metal1 {*}$box
        assora::pin $net metal1 {*}$box $index
        incr index
    }
    lassign [dict get $ring outer] rx1 ry1 rx2 ry2
    lassign [dict get $ring metal1] ma mb
    assora::pin B metal1 [expr {$rx1 + $ma}] [expr {$ry1 + $mb}] [expr {$rx1 + $mb}] [expr {$ry2 - $mb}] $index
    return $g
}

# estimate the wiring capacitance of each signal net in fF, summed over every other net
# The guard ring is counted whole, and a p-tap ring on net B ties the substrate.
proc assora::pair::estimate {g} {
    if {![dict exists $g shapes] || [llength [dict get $g shapes]] == 0} {
        error "pair: geometry has no shapes"
    }
    set shapes [dict get $g shapes]
    set substrate ""
    if {[dict exists $g ring]} {
        set ring [dict get $g ring]
        lappend shapes {*}[assora::guardring::shapes $ring B]
        if {[dict get $ring kind] eq "ptap"} {
            set substrate B
        }
    }
    return [assora::wiring::totals $shapes {GA GB DA DB S} $substrate]
}

proc assora::pair::estimate_for {device w l units pattern {dummies 1}} {
    return [estimate [geometry $device $w $l $units $pattern $dummies]]
}
