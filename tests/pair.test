# Matched pair generator tests
source layout/primitives/pair.tcl

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc order {args} {
    dict get [assora::pair::geometry {*}$args] order
}

# sum of each net's Cw capacitors in an extracted netlist, fF
proc extracted_caps {path} {
    set in [open $path]
    set text [read $in]
    close $in
    set caps [dict create]
    foreach line [split $text \n] {
        if {![string match Cw* $line]} continue
        lassign $line name a b value
        foreach net [list $a $b] {
            dict set caps $net [expr {([dict exists $caps $net] ? [dict get $caps $net] : 0.0) + $value * 1e15}]
        }
    }
    return $caps
}

# input checks
test_error pair_width_garbled { assora::pair::geometry nfet_01v8 1x00 150 2 abab } "*w must be a whole number*"
test_error pair_units_garbled { assora::pair::geometry nfet_01v8 1000 150 two abab } "*units must be a whole number*"
test_error pair_unknown_pattern { assora::pair::geometry nfet_01v8 1000 150 2 abcd } "*unknown pattern 'abcd'*"
test_error pair_unknown_device { assora::pair::geometry nfet_03v3 1000 150 2 abab } "*unknown device*"
test_error pair_missing_argument { assora::pair::geometry nfet_01v8 1000 150 2 } "*wrong # args*"
test pair_width_at_minimum { dict get [assora::pair::geometry nfet_01v8 420 150 1 abab] w } 420
test_error pair_width_below_minimum { assora::pair::geometry nfet_01v8 410 150 1 abab } "*410 nm is below 420 nm*"
test pair_length_at_minimum { dict get [assora::pair::geometry nfet_01v8 420 150 1 abab] l } 150
test_error pair_length_below_minimum { assora::pair::geometry nfet_01v8 420 140 1 abab } "*140 nm is below 150 nm*"
test_error pair_width_off_grid { assora::pair::geometry nfet_01v8 425 150 1 abab } "*multiples of 10 nm*"
test_error pair_no_units { assora::pair::geometry nfet_01v8 420 150 0 abab } "*at least one unit*"
test_error pair_no_dummies { assora::pair::geometry nfet_01v8 420 150 1 abab 0 } "*at least one dummy*"
test pair_abba_four_units { order nfet_01v8 420 150 4 abba } AABBBBAA
test_error pair_abba_six_units { assora::pair::geometry nfet_01v8 420 150 6 abba } "*multiple of 4 units, got 6*"
test pair_2x2_two_units { order nfet_01v8 420 150 2 2x2 } {AB BA}
test_error pair_2x2_odd_units { assora::pair::geometry nfet_01v8 420 150 3 2x2 } "*even number of units, got 3*"

# finger order of each pattern, fingers paired around their drain
test pair_order_abab_1 { order nfet_01v8 420 150 1 abab } AB
test pair_order_abab_2 { order nfet_01v8 420 150 2 abab } AABB
test pair_order_abab_3 { order nfet_01v8 420 150 3 abab } ABBAAB
test pair_order_abab_4 { order nfet_01v8 420 150 4 abab } AABBAABB
test pair_order_abba_8 { order nfet_01v8 420 150 8 abba } AABBBBAAAABBBBAA
test pair_order_2x2_4 { order nfet_01v8 420 150 4 2x2 } {AABB BBAA}
test pair_order_2x2_6 { order pfet_01v8 420 150 6 2x2 } {AAABBB BBBAAA}

# column roles: sources alone separate A from B
test pair_roles_abab_3 {
    dict get [lindex [dict get [assora::pair::geometry nfet_01v8 420 150 3 abab] rows] 0] roles
} {DA S DB S DA S DB}
test pair_roles_abba_4 {
    dict get [lindex [dict get [assora::pair::geometry nfet_01v8 420 150 4 abba] rows] 0] roles
} {S DA S DB S DB S DA S}

# same wire length and vias for A and B
foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8} {
    foreach {pattern units} {abab 1 abab 2 abab 3 abab 8 abba 4 abba 8 2x2 2 2x2 4 2x2 6} {
        foreach l {150 250 500} {
            test pair_lengths_${device}_${pattern}_${units}_$l {
                set lengths [dict get [assora::pair::geometry $device 1000 $l $units $pattern] lengths]
                expr {[dict get $lengths A] eq [dict get $lengths B]}
            }
        }
    }
}
test pair_lengths_two_dummies {
    set lengths [dict get [assora::pair::geometry nfet_01v8 1000 150 3 abab 2] lengths]
    expr {[dict get $lengths A] eq [dict get $lengths B]}
}
test pair_lengths_counted {
    dict get [assora::pair::geometry nfet_01v8 420 150 1 abab] lengths A gate
} {length 3240 vias 2}
test pair_tally_wire { assora::pair::tally {length 10 vias 1} {metal1 0 0 400 260 GA} } {length 410 vias 1}
test pair_tally_via { assora::pair::tally {length 10 vias 1} {via1 0 0 260 260 DA} } {length 10 vias 2}

# estimate against a hand calculation: two 10 um metal1 wires 1 um apart
# Each wire has 25.78 aF/um2 of area and 40.57 aF/um of fringe, of which the facing edge keeps
# (2/pi) atan(0.02 * 25.78 * 1), and each facing edge adds 0.5 * 44 / (1 + 0.25) aF/um of
# sidewall. Magic extracts the same 0.982 fF for this pair.
set wires {shapes {{metal1 0 0 10000 300 GA} {metal1 0 1300 10000 1600 GB}}}
set ground [expr {25.78 * 3 + 40.57 * 10.6 + 40.57 * 10 * 0.6366 * atan(0.02 * 25.78)}]
set sidewall [expr {2 * 0.5 * 44 * 10 / 1.25}]
test pair_estimate_hand { near [dict get [assora::pair::estimate $wires] GA] [expr {($ground + $sidewall) / 1000}] 1e-6 }
test pair_estimate_hand_other_wire { near [dict get [assora::pair::estimate $wires] GB] [expr {($ground + $sidewall) / 1000}] 1e-6 }
test pair_estimate_no_coupling_net { dict get [assora::pair::estimate $wires] S } 0.0
test_error pair_estimate_no_shapes { assora::pair::estimate {shapes {}} } "*no shapes*"
test_error pair_estimate_missing_shapes { assora::pair::estimate {ring {}} } "*shapes*"
test_error pair_estimate_unknown_layer { assora::pair::estimate {shapes {{metal9 0 0 100 100 GA}}} } "*unknown layer 'metal9'*"
test_error pair_estimate_garbled_coordinate { assora::pair::estimate {shapes {{metal1 0 0 1e3 100 GA}}} } "*not whole nm*"
test_error pair_estimate_empty_shape { assora::pair::estimate {shapes {{metal1 0 0 0 100 GA}}} } "*empty metal1 shape*"
test_error pair_estimate_short_shape { assora::pair::estimate {shapes {{metal1 0 0 100 100}}} } "*not {layer x1 y1 x2 y2 net}*"

# estimate against the extractions of two samples in build/extracted, within the 10 % limit
foreach {cell pair} {sample_pair_abba {nfet_01v8 1000 500 4 abba} sample_pair_pfet {pfet_01v8 1500 150 3 abab}} {
    puts "estimating $cell"
    flush stdout
    set estimate [assora::pair::estimate_for {*}$pair]
    set extracted [extracted_caps build/extracted/$cell.spice]
    foreach net {GA GB DA DB S} {
        test pair_estimate_${cell}_$net { near [dict get $estimate $net] [dict get $extracted $net] 0.10 }
    }
}
