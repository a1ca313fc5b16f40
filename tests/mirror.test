# Current mirror tests
source layout/primitives/mirror.tcl

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# sum of each net's Cw capacitors in fF from an extracted netlist
proc wiring {path} {
    set sums [dict create]
    set in [open $path]
    foreach line [split [read $in] \n] {
        if {![regexp {^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
        foreach net [list $a $b] {
            if {![dict exists $sums $net]} { dict set sums $net 0.0 }
            dict set sums $net [expr {[dict get $sums $net] + $value * 1e15}]
        }
    }
    close $in
    return $sums
}

# finger patterns
test mirror_pattern_one_to_one { assora::mirror::pattern 1 1 } {D O}
test mirror_pattern_odd_ratio { assora::mirror::pattern 1 3 } {D O O O}
test mirror_pattern_odd_units_even_ratio { assora::mirror::pattern 1 2 } {D O O}
test mirror_pattern_centred { assora::mirror::pattern 2 4 } {O O O O D D O O O O}
test mirror_pattern_two_diode_pairs { assora::mirror::pattern 4 4 } {O O O O D D O O O O O O O O D D O O O O}
test mirror_pattern_leg_sizes {
    set legs [assora::mirror::pattern 3 5]
    list [llength [lsearch -all $legs D]] [llength [lsearch -all $legs O]]
} {3 15}

# generator inputs, each limit and a case just past it
test_error mirror_units_garbled { assora::mirror::geometry nfet_01v8 420 150 1x 1 } "*units must be a whole number*"
test_error mirror_ratio_garbled { assora::mirror::geometry nfet_01v8 420 150 1 {} } "*ratio must be a whole number*"
test_error mirror_ratio_zero { assora::mirror::geometry nfet_01v8 420 150 1 0 } "*ratio must be at least 1*"
test_error mirror_units_zero { assora::mirror::geometry nfet_01v8 420 150 0 1 } "*units must be at least 1*"
test mirror_units_one { llength [dict get [assora::mirror::geometry nfet_01v8 420 150 1 1] legs] } 2
test_error mirror_width_below_minimum { assora::mirror::geometry nfet_01v8 410 150 1 1 } "*width 410 nm is below 420 nm*"
test mirror_width_at_minimum { dict get [assora::mirror::geometry nfet_01v8 420 150 1 1] w } 420
test_error mirror_length_below_minimum { assora::mirror::geometry pfet_01v8 420 140 1 1 } "*length 140 nm is below 150 nm*"
test_error mirror_device_unknown { assora::mirror::geometry nfet_01v8_lvt 420 150 1 1 } "*unknown device*"
test_error mirror_dummies_negative { assora::mirror::geometry nfet_01v8 420 150 1 1 -1 } "*dummies must be a whole number*"

# column nets, ring and ports
test mirror_columns_one_to_one {
    dict get [assora::mirror::geometry nfet_01v8 420 150 1 1] column_nets
} {IN IN S OUT OUT}
test mirror_columns_odd_ratio {
    dict get [assora::mirror::geometry nfet_01v8 420 150 1 3] column_nets
} {IN IN S OUT S OUT OUT}
test mirror_columns_no_dummies {
    dict get [assora::mirror::geometry nfet_01v8 420 150 2 1 0] column_nets
} {S OUT S IN S}
test mirror_ring_kinds {
    list [dict get [assora::mirror::geometry nfet_01v8 420 150 1 1] ring kind] \
        [dict get [assora::mirror::geometry pfet_01v8 420 150 1 1] ring kind]
} {ptap ntap}
test mirror_ring_encloses_shapes {
    set g [assora::mirror::geometry pfet_01v8 1000 150 1 3]
    lassign [dict get $g ring inner] ix1 iy1 ix2 iy2
    set inside 1
    foreach shape [dict get $g row_shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$x1 < $ix1 || $y1 < $iy1 || $x2 > $ix2 || $y2 > $iy2} { set inside 0 }
    }
    set inside
}
test mirror_ports {
    set names {}
    foreach {net layer box} [dict get [assora::mirror::geometry nfet_01v8 420 150 1 1] ports] {
        lappend names $net
    }
    set names
} {IN OUT S}

# estimate against hand calculations
# One metal1 wire of 10 um by 0.5 um: 25.78 aF/um2 on 5 um2 and 40.57 aF/um on 21 um.
test mirror_estimate_one_wire {
    near [dict get [assora::mirror::estimate {shapes {{metal1 0 0 10000 500 A}}}] A] \
        [expr {(25.78 * 5 + 40.57 * 21) / 1000}] 1e-9
}
# Two such wires 0.3 um apart: sidewall 44 aF/um at 0.3 + 0.25 um, and the facing fringe cut.
test mirror_estimate_two_wires {
    set hand [expr {(25.78 * 5 + 40.57 * 21 - 40.57 * 10 * (1 - 0.6366 * atan(0.02 * 25.78 * 0.3)) \
        + 44 * 10 / 0.55) / 1000}]
    near [dict get [assora::mirror::estimate {shapes {{metal1 0 0 10000 500 A} {metal1 0 800 10000 1300 B}}}] A] \
        $hand 1e-9
}
test mirror_estimate_order {
    set a {metal1 0 0 10000 500 A}
    set b {metal2 2000 600 9000 900 B}
    set forward [assora::mirror::estimate [list shapes [list $a $b]]]
    set backward [assora::mirror::estimate [list shapes [list $b $a]]]
    expr {[near [dict get $forward A] [dict get $backward A] 1e-12] && [near [dict get $forward B] [dict get $backward B] 1e-12]}
}

# estimate inputs
test_error mirror_estimate_no_shapes { assora::mirror::estimate {} } "*no shapes*"
test_error mirror_estimate_garbled_shape { assora::mirror::estimate {shapes {{metal1 0 0 10 A}}} } "*is not {layer*"
test_error mirror_estimate_unknown_layer { assora::mirror::estimate {shapes {{metal9 0 0 10 10 A}}} } "*unknown layer*"
test_error mirror_estimate_empty_shape { assora::mirror::estimate {shapes {{metal1 0 0 0 500 A}}} } "*empty metal1 shape*"
test_error mirror_estimate_fraction { assora::mirror::estimate {shapes {{metal1 0 0 10.5 500 A}}} } "*not whole nm*"
test_error mirror_estimate_missing_net {
    assora::mirror::estimate {shapes {{metal1 0 0 10 10 A}} nets B}
} "*no shapes on net 'B'*"

# estimate against Magic's extraction of two samples in build/extracted, 10 % per net
foreach cell {sample_mirror_min sample_mirror_pfet} {
    source layout/cells/$cell.tcl
    set estimated [{*}$estimate]
    set extracted [wiring build/extracted/$cell.spice]
    foreach net {IN OUT S} {
        test mirror_estimate_${cell}_$net {
            near [dict get $estimated $net] [dict get $extracted $net] 0.10
        }
    }
}
