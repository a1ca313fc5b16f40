# Wiring capacitance engine
source [file join [file dirname [info script]] draw.tcl]

# The values are the nominal ones of the extract section of the kit's sky130A.tech.
namespace eval assora::wiring {
    # class of each layer in Magic's sky130A extraction, and the plane order of each class
    # A p-tap is kept apart from other diffusion because Magic counts it as substrate. An xpc
    # head brings its own li. A resistor body (xhrpoly) takes no capacitance, but it shields
    # the wires above it from the substrate.
    variable classes {
        dnwell dnwell nwell nwell pwell pwell
        ndiff diff pdiff diff psubdiff ptap nsubdiff diff
        nfet gate nfetlvt gate pfet gate poly poly xpc xpc xhrpoly xhrpoly
        li li metal1 metal1 metal2 metal2 metal3 metal3 metal4 metal4
    }
    variable planes {
        dnwell 0 nwell 1 pwell 1 diff 2 ptap 2 gate 2 poly 2 xpc 2 xhrpoly 2
        li 3 metal1 4 metal2 5 metal3 6 metal4 7
    }

    # contacts: the planes they join, the GDS cuts (border, size, spacing) and the growth of a
    # cut read back, and the perimeter and area values that the tech file gives the type last
    variable contacts {
        ndc   {{2 3} {0 170 170 0} {40.70 36.99}}
        pdc   {{2 3} {0 170 170 0} {40.70 36.99}}
        psc   {{2 3} {0 170 170 0} {40.70 36.99}}
        nsc   {{2 3} {0 170 170 0} {40.70 36.99}}
        pc    {{2 3} {0 170 170 0} {40.70 36.99}}
        viali {{3 4} {0 170 190 0} {40.57 25.78}}
        via1  {{4 5} {55 150 170 55} {37.76 17.5}}
        via2  {{5 6} {40 200 200 40} {40.99 12.37}}
    }

    # capacitance to substrate, aF/um2 and aF/um at an edge facing space
    variable area {
        poly 106.13 xpc 36.99 li 36.99 metal1 25.78 metal2 17.5 metal3 12.37 metal4 8.42
        nwell 120 dnwell 120
    }
    variable perimeter {
        poly 55.27 xpc 40.70 li 40.70 metal1 40.57 metal2 37.76 metal3 40.99 metal4 36.68
    }

    # sidewall coupling, aF/um over (spacing + offset) in um, half of it seen from each edge
    variable sidewall {
        poly {16.0 0} xpc {25.5 0.14} li {25.5 0.14} metal1 {44 0.25} metal2 {50 0.3}
        metal3 {74.0 0.40} metal4 {94.0 0.57}
    }

    # overlap of an upper class on a lower one, aF/um2
    # A p-tap has none, so a wire over it sees the p-well below. An xpc has none of its own,
    # because Magic puts its area on the substrate even over a well.
    variable overlap {
        poly {nwell 106.13 pwell 106.13}
        li {nwell 36.99 pwell 36.99 diff 55.3 gate 94.16 poly 94.16 xpc 94.16}
        metal1 {nwell 25.78 pwell 25.78 diff 33.6 gate 44.81 poly 44.81 xpc 44.81 li 114.20}
        metal2 {nwell 17.5 pwell 17.5 diff 20.8 gate 24.50 poly 24.50 xpc 24.50 li 37.56
            metal1 133.86}
        metal3 {nwell 12.37 pwell 12.37 diff 14.2 gate 16.06 poly 16.06 xpc 16.06 li 20.79
            metal1 34.54 metal2 86.19}
        metal4 {nwell 8.42 pwell 8.42 diff 9.41 gate 10.01 poly 10.01 xpc 10.01 li 11.67
            metal1 15.03 metal2 20.33 metal3 84.03}
        nwell {dnwell 120}
        pwell {dnwell 120}
    }

    # fringe from an edge onto another plane, aF/um
    variable fringe {
        poly {nwell 55.27 pwell 55.27 li 25.14 metal1 16.69 metal2 11.17 metal3 9.18 metal4 6.35}
        xpc {}
        li {nwell 40.70 pwell 40.70 diff 44.27 ptap 44.27 gate 51.85 poly 51.85 xpc 51.85
            metal1 34.70 metal2 21.74 metal3 15.08 metal4 10.14}
        metal1 {nwell 40.57 pwell 40.57 diff 43.10 ptap 43.10 gate 46.72 poly 46.72 xpc 46.72
            li 59.50 metal2 48.19 metal3 26.68 metal4 16.42}
        metal2 {nwell 37.76 pwell 37.76 diff 39.54 ptap 39.54 gate 41.22 poly 41.22 xpc 41.22
            li 46.28 metal1 67.05 metal3 44.43 metal4 22.33}
        metal3 {nwell 40.99 pwell 40.99 diff 42.25 ptap 42.25 gate 43.53 poly 43.53 xpc 43.53
            li 46.71 metal1 54.81 metal2 69.85 metal4 42.64}
        metal4 {nwell 36.68 pwell 36.68 diff 37.57 ptap 37.57 gate 38.11 poly 38.11 xpc 38.11
            li 39.71 metal1 42.56 metal2 46.38 metal3 70.52}
    }

    # fringe onto a well from an xpc edge against a resistor body, aF/um
    # Magic gives such an edge no capacitance to the substrate but this fringe, while an xpc
    # edge facing space gets no fringe onto a well at all.
    variable body_fringe {nwell 40.70 pwell 40.70}

    # fringe decay per um for each aF/um2 of overlap, and the side halo in nm
    variable decay 0.02
    variable halo 8000

    # painting rank within a plane: a gate wins over poly and diffusion, an n-well over a p-well
    variable rank {
        gate 3 poly 2 xpc 2 xhrpoly 2 diff 1 ptap 1 nwell 2 pwell 1 dnwell 1
        li 1 metal1 1 metal2 1 metal3 1 metal4 1
    }
}

# cuts that Magic writes for a contact rectangle: squares centred on it
proc assora::wiring::cuts {x1 y1 x2 y2 border size spacing} {
    set result {}
    foreach {low high} [list $x1 $x2 $y1 $y2] {
        set room [expr {$high - $low - 2 * $border}]
        set count [expr {($room + $spacing) / ($size + $spacing)}]
        set starts {}
        if {$count > 0} {
            set used [expr {$count * $size + ($count - 1) * $spacing}]
            set start [expr {$low + $border + [assora::ongrid [expr {($room - $used) / 2}]]}]
            for {set k 0} {$k < $count} {incr k} {
                lappend starts [expr {$start + $k * ($size + $spacing)}]
            }
        }
        lappend result $starts
    }
    set squares {}
    foreach x [lindex $result 0] {
        foreach y [lindex $result 1] {
            lappend squares [list $x $y [expr {$x + $size}] [expr {$y + $size}]]
        }
    }
    return $squares
}

# union of rectangles grown by d nm and then shrunk by d nm, as rectangles
# This is how Magic's GDS reader closes the gaps of a layer it builds.
proc assora::wiring::closed {rects d} {
    if {![llength $rects]} {
        return {}
    }
    set grown {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend grown [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
    }

    # cells outside the grown union, grown in turn, are what shrinking takes away
    lassign [cover $grown {}] xs ys inside
    set lost {}
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    for {set i -1} {$i <= $nx} {incr i} {
        for {set j -1} {$j <= $ny} {incr j} {
            if {[dict exists $inside $i,$j]} continue
            set x1 [expr {$i < 0 ? [lindex $xs 0] - 2 * $d : [lindex $xs $i]}]
            set x2 [expr {$i >= $nx ? [lindex $xs end] + 2 * $d : [lindex $xs $i+1]}]
            set y1 [expr {$j < 0 ? [lindex $ys 0] - 2 * $d : [lindex $ys $j]}]
            set y2 [expr {$j >= $ny ? [lindex $ys end] + 2 * $d : [lindex $ys $j+1]}]
            lappend lost [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
        }
    }
    lassign [cover $grown $lost] xs ys inside

    # merge the cells into runs along x, then runs of equal extent along y
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set open [dict create]
    set result {}
    for {set j 0} {$j <= $ny} {incr j} {
        set runs {}
        for {set i 0} {$i < $nx && $j < $ny} {incr i} {
            if {![dict exists $inside $i,$j]} continue
            set start $i
            while {$i + 1 < $nx && [dict exists $inside [expr {$i + 1}],$j]} {
                incr i
            }
            lappend runs [list [lindex $xs $start] [lindex $xs $i+1]]
        }
        set next [dict create]
        foreach run $runs {
            if {[dict exists $open $run]} {
                dict set next $run [dict get $open $run]
            } else {
                dict set next $run [lindex $ys $j]
            }
        }
        dict for {run bottom} $open {
            if {![dict exists $next $run]} {
                lassign $run x1 x2
                lappend result [list $x1 $bottom $x2 [lindex $ys $j]]
            }
        }
        set open $next
    }
    return $result
}

# whether a rectangle overlaps any of a list
proc assora::wiring::touches {rect others} {
    lassign $rect x1 y1 x2 y2
    foreach other $others {
        lassign $other ox1 oy1 ox2 oy2
        if {$x1 < $ox2 && $x2 > $ox1 && $y1 < $oy2 && $y2 > $oy1} {
            return 1
        }
    }
    return 0
}

# grid of the given rectangles, and its cells inside some of them and outside all of the cut
proc assora::wiring::cover {rects cut} {
    set xs {}
    set ys {}
    foreach rect [concat $rects $cut] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set inside [dict create]
    foreach {list value} [list $rects 1 $cut 0] {
        foreach rect $list {
            lassign $rect x1 y1 x2 y2
            set i2 [lsearch -sorted -integer $xs $x2]
            set j2 [lsearch -sorted -integer $ys $y2]
            for {set i [lsearch -sorted -integer $xs $x1]} {$i < $i2} {incr i} {
                for {set j [lsearch -sorted -integer $ys $y1]} {$j < $j2} {incr j} {
                    if {$value} {
                        dict set inside $i,$j 1
                    } else {
                        dict unset inside $i,$j
                    }
                }
            }
        }
    }
    return [list $xs $ys $inside]
}

# merged intervals of a list of {low high}, sorted
proc assora::wiring::merged {intervals} {
    set result {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {[llength $result] && $low <= [lindex $result end 1]} {
            lset result end 1 [expr {max([lindex $result end 1], $high)}]
        } else {
            lappend result [list $low $high]
        }
    }
    return $result
}

# capacitance in fF between each pair of nets, after a GDS round trip
# The shapes are cut on one grid of all their edges. Every conductor cell gets its area
# capacitance, moved onto the nearest conductor below it when there is one. Every cell edge
# that faces space gets Magic's fringe model: sidewall coupling to the nearest conductor of
# its plane within the halo, fringe to the substrate less the share that neighbour blocks,
# and arctangent shares of fringe onto the conductors of other planes in between.
# The p-well is not taken from the shapes but rebuilt as Magic's GDS reader does, and contacts
# become their read-back cuts. Pairs are keyed {net net} in sorted order; substrate "" is the
# untied substrate, or the net of the p-taps that tie it. A net's capacitance to the substrate
# is never below zero, as in Magic's netlist.
proc assora::wiring::couplings {shapes {substrate ""}} {
    variable classes
    variable planes
    variable contacts
    variable area
    variable perimeter
    variable sidewall
    variable overlap
    variable fringe
    variable body_fringe
    variable decay
    variable halo
    variable rank

    # check the shapes; sort them into conductors and contacts
    set rects {}
    set contact_shapes {}
    set wells {}
    set deep {}
    set diffusions {}
    set taps {}
    foreach shape $shapes {
        if {[llength $shape] != 6} {
            error "wiring: shape '$shape' is not {layer x1 y1 x2 y2 net}"
        }
        lassign $shape layer x1 y1 x2 y2 net
        if {![dict exists $classes $layer] && ![dict exists $contacts $layer]} {
            error "wiring: unknown layer '$layer'"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is integer -strict $value]} {
                error "wiring: coordinate '$value' of $layer is not whole nm"
            }
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "wiring: empty $layer shape $x1 $y1 $x2 $y2"
        }
        if {$net eq ""} {
            error "wiring: $layer shape $x1 $y1 $x2 $y2 has no net"
        }
        if {[dict exists $contacts $layer]} {
            lappend contact_shapes [list $layer $x1 $y1 $x2 $y2]
            continue
        }
        set class [dict get $classes $layer]
        switch $class {
            pwell continue
            nwell { lappend wells [list $x1 $y1 $x2 $y2] }
            dnwell { lappend deep [list $x1 $y1 $x2 $y2] }
            diff - ptap - gate { lappend diffusions [list $x1 $y1 $x2 $y2] }
        }
        if {$class eq "ptap"} {
            lappend taps [list $x1 $y1 $x2 $y2 $net]
        }
        lappend rects [list $class [dict get $planes $class] $x1 $y1 $x2 $y2 $net]
        if {$class eq "xpc"} {
            lappend rects [list li [dict get $planes li] $x1 $y1 $x2 $y2 $net]
        }
    }

    # cut the contacts, keeping only cuts that reach the edge of a conductor they join
    # A cut well inside its conductors can never mark an edge, and dropping it keeps the grid
    # coarse, which is most of the speed.
    set squares {}
    foreach shape $contact_shapes {
        lassign $shape layer x1 y1 x2 y2
        lassign [dict get $contacts $layer] joined cut own
        lassign $cut border size spacing growth
        set nearby {}
        foreach rect $rects {
            lassign $rect class plane rx1 ry1 rx2 ry2
            if {$plane in $joined && $rx1 < $x2 && $rx2 > $x1 && $ry1 < $y2 && $ry2 > $y1} {
                lappend nearby $rect
            }
        }
        foreach square [cuts $x1 $y1 $x2 $y2 $border $size $spacing] {
            lassign $square cx1 cy1 cx2 cy2
            set cx1 [expr {$cx1 - $growth}]
            set cy1 [expr {$cy1 - $growth}]
            set cx2 [expr {$cx2 + $growth}]
            set cy2 [expr {$cy2 + $growth}]
            set inside 0
            foreach plane $joined {
                foreach rect $nearby {
                    lassign $rect class rplane rx1 ry1 rx2 ry2
                    if {$rplane == $plane && $rx1 < $cx1 && $rx2 > $cx2 && $ry1 < $cy1 && $ry2 > $cy2} {
                        incr inside
                        break
                    }
                }
            }
            if {$inside < [llength $joined]} {
                lappend squares [list $joined $cx1 $cy1 $cx2 $cy2 $own]
            }
        }
    }

    # p-taps name the p-well: the substrate, or the isolated p-well over a deep n-well
    # A p-well without a tap over a deep n-well is left on a net of its own called isolated.
    set isolated isolated
    foreach tap $taps {
        lassign $tap x1 y1 x2 y2 net
        if {[touches $tap $deep]} {
            if {$isolated ne "isolated" && $isolated ne $net} {
                error "wiring: p-taps on nets $isolated and $net over the deep n-well"
            }
            set isolated $net
        } elseif {$net ne $substrate} {
            error "wiring: p-tap on net $net, but the substrate is '$substrate'"
        }
    }

    # rebuild the p-well: diffusion and taps outside the n-well, grown 130 nm, gaps under 840 nm closed
    set seeds {}
    foreach diffusion $diffusions {
        if {![touches $diffusion $wells]} {
            lassign $diffusion x1 y1 x2 y2
            lappend seeds [list [expr {$x1 - 130}] [expr {$y1 - 130}] [expr {$x2 + 130}] [expr {$y2 + 130}]]
        }
    }
    foreach rect [closed $seeds 420] {
        set net [expr {[touches $rect $deep] ? $isolated : $substrate}]
        lappend rects [list pwell [dict get $planes pwell] {*}$rect $net]
    }

    # cut the grid at every rectangle and cut edge
    set xs {}
    set ys {}
    foreach rect $rects {
        lappend xs [lindex $rect 2] [lindex $rect 4]
        lappend ys [lindex $rect 3] [lindex $rect 5]
    }
    foreach square $squares {
        lappend xs [lindex $square 1] [lindex $square 3]
        lappend ys [lindex $square 2] [lindex $square 4]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set k 0
    foreach x $xs {
        set xi($x) $k
        incr k
    }
    set k 0
    foreach y $ys {
        set yi($y) $k
        incr k
    }

    # collect the edges that lie on each grid line, to tell where neighbouring rows differ
    foreach rect $rects {
        lassign $rect class plane x1 y1 x2 y2
        lappend across($yi($y1)) [list $x1 $x2]
        lappend across($yi($y2)) [list $x1 $x2]
        lappend along($xi($x1)) [list $y1 $y2]
        lappend along($xi($x2)) [list $y1 $y2]
    }
    foreach square $squares {
        lassign $square joined x1 y1 x2 y2
        lappend across($yi($y1)) [list $x1 $x2]
        lappend across($yi($y2)) [list $x1 $x2]
        lappend along($xi($x1)) [list $y1 $y2]
        lappend along($xi($x2)) [list $y1 $y2]
    }
    foreach name {across along} {
        foreach key [array names $name] {
            set ${name}($key) [merged [set ${name}($key)]]
        }
    }

    # cut each row and column into runs of cells that hold the same on every plane
    for {set j 0} {$j < $ny} {incr j} {
        set row_runs($j) [list 0 $nx]
    }
    for {set i 0} {$i < $nx} {incr i} {
        set column_runs($i) [list 0 $ny]
    }
    foreach rect [concat [lmap rect $rects {lrange $rect 2 5}] [lmap square $squares {lrange $square 1 4}]] {
        lassign $rect x1 y1 x2 y2
        set i1 $xi($x1)
        set i2 $xi($x2)
        set j1 $yi($y1)
        set j2 $yi($y2)
        for {set j $j1} {$j < $j2} {incr j} {
            lappend row_runs($j) $i1 $i2
        }
        for {set i $i1} {$i < $i2} {incr i} {
            lappend column_runs($i) $j1 $j2
        }
    }
    foreach name {row_runs column_runs} {
        foreach key [array names $name] {
            set ${name}($key) [lsort -integer -unique [set ${name}($key)]]
        }
    }

    # paint the planes by rank
    foreach rect $rects {
        lassign $rect class plane x1 y1 x2 y2 net
        set mine [dict get $rank $class]
        for {set i $xi($x1)} {$i < $xi($x2)} {incr i} {
            for {set j $yi($y1)} {$j < $yi($y2)} {incr j} {
                if {[info exists cell($plane,$i,$j)]} {
                    lassign $cell($plane,$i,$j) old oldnet
                    if {$old eq $class && $oldnet ne $net} {
                        error "wiring: $class of nets $oldnet and $net overlap at [lindex $xs $i] [lindex $ys $j]"
                    }
                    if {[dict get $rank $old] > $mine} continue
                } else {
                    lappend occupied($plane) $i $j
                }
                set cell($plane,$i,$j) [list $class $net]
            }
        }
    }

    # join bare substrate over a deep n-well to the isolated p-well
    # Other nets couple to it as to the p-well, but the p-well's own edges keep their fringe
    # over it. The second half is the closer of two readings of Magic's extraction.
    set well_plane [dict get $planes pwell]
    foreach rect $deep {
        lassign $rect x1 y1 x2 y2
        for {set i $xi($x1)} {$i < $xi($x2)} {incr i} {
            for {set j $yi($y1)} {$j < $yi($y2)} {incr j} {
                if {![info exists cell($well_plane,$i,$j)]} {
                    set cell($well_plane,$i,$j) [list pwell $isolated]
                    lappend occupied($well_plane) $i $j
                    set bare($i,$j) 1
                }
            }
        }
    }

    # mark the conductor cells that are contact cuts
    foreach square $squares {
        lassign $square joined x1 y1 x2 y2 own
        for {set i $xi($x1)} {$i < $xi($x2)} {incr i} {
            for {set j $yi($y1)} {$j < $yi($y2)} {incr j} {
                foreach plane $joined {
                    if {[info exists cell($plane,$i,$j)]} {
                        set contact($plane,$i,$j) $own
                    }
                }
            }
        }
    }

    # add area capacitance, moved onto the nearest conductor below, run by run
    # Over an xpc, Magic takes the substrate share of each wire above the li off a second
    # time, so that is copied.
    set plane_list [lsort -integer [array names occupied]]
    set xpc_plane [dict get $planes xpc]
    set li_plane [dict get $planes li]
    for {set j 0} {$j < $ny} {incr j} {
        set height [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
        set starts $row_runs($j)
        foreach i [lrange $starts 0 end-1] end [lrange $starts 1 end] {
            set size [expr {([lindex $xs $end] - [lindex $xs $i]) * $height / 1e6}]
            set on_xpc [expr {[info exists cell($xpc_plane,$i,$j)] && [lindex $cell($xpc_plane,$i,$j) 0] eq "xpc"}]
            foreach plane $plane_list {
                if {![info exists cell($plane,$i,$j)]} continue
                lassign $cell($plane,$i,$j) class net
                set grounded [dict exists $area $class]
                if {[dict exists $overlap $class]} {
                    for {set below [expr {$plane - 1}]} {$below >= 0} {incr below -1} {
                        if {![info exists cell($below,$i,$j)]} continue
                        lassign $cell($below,$i,$j) under undernet
                        if {$under eq "ptap"} continue
                        if {$under eq "xhrpoly"} {
                            set grounded 0
                            break
                        }
                        if {[dict exists $overlap $class $under]} {
                            set grounded 0
                            if {$undernet ne $net} {
                                set key [expr {[string compare $net $undernet] < 0 ? [list $net $undernet] : [list $undernet $net]}]
                                set value [expr {[dict get $overlap $class $under] * $size}]
                                if {[info exists caps($key)]} {
                                    set caps($key) [expr {$caps($key) + $value}]
                                } else {
                                    set caps($key) $value
                                }
                            }
                        }
                        break
                    }
                }
                if {$on_xpc && $plane > $li_plane} {
                    incr grounded -1
                }
                if {$grounded} {
                    set key [expr {[string compare $net $substrate] < 0 ? [list $net $substrate] : [list $substrate $net]}]
                    set value [expr {$grounded * [dict get $area $class] * $size}]
                    if {[info exists caps($key)]} {
                        set caps($key) [expr {$caps($key) + $value}]
                    } else {
                        set caps($key) $value
                    }
                }
            }
        }
    }

    # list the fringe targets of each edge class: class, plane, aF/um, decay, shielding planes
    # A p-tap takes the edge's own substrate decay, as Magic has no overlap value for it.
    foreach class [dict keys $fringe] {
        set plane [dict get $planes $class]
        set list {}
        dict for {target target_cap} [dict get $fringe $class] {
            set tplane [dict get $planes $target]
            if {$target eq "ptap"} {
                set m [expr {$decay * [dict get $area $class]}]
            } elseif {[dict exists $overlap $class $target]} {
                set m [expr {$decay * [dict get $overlap $class $target]}]
            } else {
                set m [expr {$decay * [dict get $overlap $target $class]}]
            }
            set between {}
            for {set p [expr {min($plane, $tplane) + 1}]} {$p < max($plane, $tplane)} {incr p} {
                lappend between $p
            }
            lappend list $target $tplane $target_cap [expr {$m / 1000.0}] $between
        }
        set targets($class) $list
    }

    # targets of an xpc edge against a body
    set m [expr {$decay * [dict get $area xpc] / 1000.0}]
    set targets(body) {}
    dict for {target target_cap} $body_fringe {
        lappend targets(body) $target [dict get $planes $target] $target_cap $m {}
    }

    # gather the cell edges facing space, by direction and grid line
    foreach plane [array names occupied] {
        foreach {i j} $occupied($plane) {
            if {![dict exists $perimeter [lindex $cell($plane,$i,$j) 0]]} continue
            if {![info exists cell($plane,[expr {$i - 1}],$j)]} {
                lappend edges($plane,-1,0,$i) $j
            }
            if {![info exists cell($plane,[expr {$i + 1}],$j)]} {
                lappend edges($plane,1,0,$i) $j
            }
            if {![info exists cell($plane,$i,[expr {$j - 1}])]} {
                lappend edges($plane,0,-1,$j) $i
            }
            if {![info exists cell($plane,$i,[expr {$j + 1}])]} {
                lappend edges($plane,0,1,$j) $i
            }

            # an xpc edge against a resistor body has no perimeter, but it has fringe onto a well
            if {[lindex $cell($plane,$i,$j) 0] eq "xpc"} {
                foreach {di dj} {-1 0 1 0 0 -1 0 1} {
                    set key $plane,[expr {$i + $di}],[expr {$j + $dj}]
                    if {![info exists cell($key)] || [lindex $cell($key) 0] ne "xhrpoly"} continue
                    if {$di != 0} {
                        lappend edges($plane,$di,$dj,$i,body) $j
                    } else {
                        lappend edges($plane,$di,$dj,$j,body) $i
                    }
                }
            }
        }
    }

    # walk out from each edge, and reuse the walk of the previous piece of the same edge
    # where nothing differs between the two within the walk
    foreach name [array names edges] {
        lassign [split $name ,] plane di dj line kind
        set previous -2
        set window {}
        foreach along_index [lsort -integer -unique $edges($name)] {
            if {$di != 0} {
                set i $line
                set j $along_index
                set length [expr {([lindex $ys $j+1] - [lindex $ys $j]) / 1000.0}]
                set boundaries across($j)
            } else {
                set i $along_index
                set j $line
                set length [expr {([lindex $xs $i+1] - [lindex $xs $i]) / 1000.0}]
                set boundaries along($i)
            }

            # check whether the last walk holds here too
            set same [expr {$along_index == $previous + 1}]
            if {$same && [info exists $boundaries]} {
                lassign $window low high
                foreach interval [set $boundaries] {
                    lassign $interval a b
                    if {$a >= $high} break
                    if {$b > $low} {
                        set same 0
                        break
                    }
                }
            }
            set previous $along_index
            if {!$same} {
                set terms [walk $plane $i $j $di $dj [expr {$kind eq "body"}]]
                set window [lindex $terms 0]
                set terms [lindex $terms 1]
            }
            foreach {key value} $terms {
                if {[info exists caps($key)]} {
                    set caps($key) [expr {$caps($key) + $value * $length}]
                } else {
                    set caps($key) [expr {$value * $length}]
                }
            }
        }
    }

    # sum in fF, without a net's capacitance to itself, the substrate share held at zero or more
    set result [dict create]
    foreach key [array names caps] {
        lassign $key first second
        if {$first eq $second} continue
        set total [expr {$caps($key) / 1000.0}]
        if {($first eq $substrate || $second eq $substrate) && $total < 0} {
            set total 0.0
        }
        dict set result $key $total
    }
    return $result
}

# capacitance per um of one cell edge, as {window {key aF ...}}
# The window is the span of grid coordinates across the walk that the result depends on.
# The caller's arrays cell, contact, bare and targets and its grid are read in place.
proc assora::wiring::walk {plane i j di dj {body 0}} {
    upvar 1 cell cell contact contact bare bare targets targets xs xs ys ys nx nx ny ny \
        substrate substrate row_runs row_runs column_runs column_runs
    variable perimeter
    variable sidewall
    variable area
    variable decay
    variable halo

    lassign $cell($plane,$i,$j) class net
    set edge_cap [dict get $perimeter $class]
    set ground_decay [expr {$decay * [dict get $area $class] / 1000.0}]
    lassign [dict get $sidewall $class] side_cap side_offset

    # Take the contact type's own values for a cut's edge where Magic does, at a blocking
    # neighbour and for shielding. Nothing shields a cut's fringe onto other planes except
    # onto substrate that is not a p-tap. These rules were found by comparing with Magic's
    # extraction of small test layouts.
    set cut [info exists contact($plane,$i,$j)]
    if {$cut} {
        lassign $contact($plane,$i,$j) cut_cap cut_area
        set cut_decay [expr {$decay * $cut_area / 1000.0}]
    } else {
        set cut_cap $edge_cap
        set cut_decay $ground_decay
    }
    if {$di != 0} {
        set at [lindex $xs [expr {$di > 0 ? $i + 1 : $i}]]
        set coordinates $xs
        set position $i
        set count $nx
        set runs $row_runs($j)
    } else {
        set at [lindex $ys [expr {$dj > 0 ? $j + 1 : $j}]]
        set coordinates $ys
        set position $j
        set count $ny
        set runs $column_runs($i)
    }
    set step [expr {$di + $dj}]
    set ground [expr {$body ? 0.0 : $edge_cap}]
    set edge_targets $targets([expr {$body ? "body" : $class}])
    set terms {}

    # walk out run by run to the nearest conductor of this plane, up to the halo
    set k [expr {$position + $step}]
    while {$k >= 0 && $k < $count} {
        set index [lsearch -sorted -integer -bisect $runs $k]
        if {$step > 0} {
            set beyond [lindex $runs $index+1]
            set near [expr {[lindex $coordinates $k] - $at}]
            set far [expr {[lindex $coordinates $beyond] - $at}]
        } else {
            set beyond [expr {[lindex $runs $index] - 1}]
            set near [expr {$at - [lindex $coordinates $k+1]}]
            set far [expr {$at - [lindex $coordinates $beyond+1]}]
        }
        if {$di != 0} {
            set here $k,$j
        } else {
            set here $i,$k
        }
        if {$near >= $halo} break
        if {$far > $halo} {
            set far $halo
        }

        # a poly or xpc edge couples to its own class alone and looks past the rest of its plane
        if {[info exists cell($plane,$here)]} {
            lassign $cell($plane,$here) other othernet
            if {$class ni {poly xpc} || $other eq $class} {
                if {$body} break
                if {$othernet ne $net} {
                    lappend terms [expr {[string compare $net $othernet] < 0 ? [list $net $othernet] : [list $othernet $net]}] \
                        [expr {0.5 * $side_cap / ($near / 1000.0 + $side_offset)}]
                }
                set ground [expr {$ground - $cut_cap * (1 - 0.6366 * atan($cut_decay * $near))}]
                break
            }
        }

        # add fringe onto other planes, unless a plane in between shields it
        # Magic takes the substrate share off again for a conductor of the edge's own
        # net even where it is shielded, so that is copied.
        foreach {target tplane target_cap m between} $edge_targets {
            if {![info exists cell($tplane,$here)]} continue
            lassign $cell($tplane,$here) found foundnet
            if {$found ne $target} continue
            set shielded 0
            foreach p $between {
                if {[info exists cell($p,$here)]} {
                    set shielded 1
                    break
                }
            }
            if {$foundnet ne $net && (!$shielded || ($cut && ($foundnet ne $substrate || $found eq "ptap")))} {
                lappend terms [expr {[string compare $net $foundnet] < 0 ? [list $net $foundnet] : [list $foundnet $net]}] \
                    [expr {$target_cap * 0.6366 * (atan($m * $far) - atan($m * $near))}]
            }
            if {$body || $tplane >= $plane || ($foundnet eq $net && [info exists bare($here)])} continue

            # take the substrate share off, at the cut's decay where a cut's edge faces
            # a conductor over the substrate's p-well
            set part [expr {0.6366 * (atan($ground_decay * $far) - atan($ground_decay * $near))}]
            set cut_part [expr {0.6366 * (atan($cut_decay * $far) - atan($cut_decay * $near))}]
            if {$shielded && $foundnet ne $net} {
                set part [expr {$part - $cut_part}]
            } elseif {$cut && $found ni {nwell pwell dnwell} && [info exists cell(1,$here)]
                    && [lindex $cell(1,$here) 1] eq $substrate} {
                set part $cut_part
            }
            set ground [expr {$ground - $edge_cap * $part}]
        }
        set k $beyond
    }

    # the window runs from the edge cell to the last cell read
    set last [expr {max(0, min($count - 1, $k))}]
    if {$step > 0} {
        set window [list [lindex $coordinates $position] [lindex $coordinates $last+1]]
    } else {
        set window [list [lindex $coordinates $last] [lindex $coordinates $position+1]]
    }
    lappend terms [expr {[string compare $net $substrate] < 0 ? [list $net $substrate] : [list $substrate $net]}] $ground
    return [list $window $terms]
}

# capacitance in fF of each of the given nets: the sum of its pairs with every other net
proc assora::wiring::totals {shapes nets {substrate ""}} {
    set result [dict create]
    foreach net $nets {
        dict set result $net 0.0
    }
    dict for {pair value} [couplings $shapes $substrate] {
        foreach net $pair {
            if {[dict exists $result $net]} {
                dict set result $net [expr {[dict get $result $net] + $value}]
            }
        }
    }
    return $result
}
