# Selector estimate and measurement tests
source lib/spice.tcl
source layout/primitives/resarray.tcl
source benches/selector/measure.tcl
set cases tests/cases/selector
set work build/test/selector

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# measurement against known parts
set known [selector::measure $work/known $cases/header.spice $cases/known_selector.spice 1.8 1.45 1 c]
test selector_measure_ron { near [dict get $known ron0] 1000 0.005 }
test selector_measure_cb { near [dict get $known cb0] 20 0.005 }
test selector_measure_cc { near [dict get $known cc0] 30 0.005 }
set known_b [selector::measure $work/known_b $cases/header.spice $cases/known_selector_b.spice 1.8 1.45 1 b]
test selector_measure_ron_side_b { near [dict get $known_b ron0] 1000 0.005 }
test_error selector_measure_side_garbled {
    selector::measure $work/garbled $cases/header.spice $cases/known_selector.spice 1.8 1.45 1 x
} "*side must be b or c*"
test_error selector_measure_missing_netlist {
    selector::measure $work/missing $cases/header.spice $cases/no_such.spice 1.8 1.45 1 c
} "*"
test_error selector_measure_open_leg {
    selector::measure $work/open $cases/header.spice $cases/open_selector.spice 1.8 1.45 1 c
} "*"

# error and worst
test selector_error_sign { expr {[selector::error_pct 11 10] > 0 && [selector::error_pct 9 10] < 0} }
test_error selector_error_garbled { selector::error_pct 1.0x 10 } "*not a number*"
test_error selector_error_zero { selector::error_pct 1 0 } "*not positive*"
test selector_worst_order_a { selector::worst {3.0 -7.5 2.0} } 7.5
test selector_worst_order_b { selector::worst {-7.5 3.0 2.0} } 7.5
test selector_worst_negative { selector::worst {-3 2} } 3.0
test_error selector_worst_empty { selector::worst {} } "*no errors*"
test_error selector_worst_garbled { selector::worst {1 x} } "*not a number*"

# the 10 % estimate limit
test selector_limit_just_past { selector::misses {10.01 -3} 10 } 10.01
test selector_limit_just_inside { selector::misses {9.99 -9.99} 10 } ""
test selector_limit_negative_past { selector::misses {-10.01 3} 10 } -10.01

# on-resistance estimate against a hand calculation at tt, 4 um, 1.45 V channel, 1.8 V body
set m [dict get $assora::switch_model::corners tt]
set vt [expr {[dict get $m vt0] + [dict get $m gamma] * (sqrt(0.8 + 0.35) - sqrt(0.8))}]
set hand [expr {([dict get $m a] / (1.45 - $vt) + [dict get $m rc]) / 4.0}]
test selector_ron_hand { near [assora::resarray::ron tt 4 0 1.45 1.8] $hand 1e-9 }
test selector_ron_halves_with_width {
    near [assora::resarray::ron tt 8 0 1.45 1.8] [expr {[assora::resarray::ron tt 4 0 1.45 1.8] / 2}] 1e-9
}
test_error selector_ron_past_fit { assora::resarray::ron tt 4 0 0.9 1.8 } "*below the 0.1 V*"
test_error selector_ron_garbled { assora::resarray::ron tt 4 0 1.4x 1.8 } "*must be a number*"
test_error selector_ron_corner { assora::resarray::ron nokit 4 0 1.45 1.8 } "*no switch model*"

# leg resistance against a hand calculation: 9.06 um leg at tt
set hand_leg [expr {325.0 * (9.06 + 0.247) / 0.326152 + 345.8312 / (0.326152 + 0.1558)}]
test selector_leg_hand { near [assora::resarray::leg_ohms 9060 tt] $hand_leg 1e-9 }

# node capacitance inputs
set g [assora::resarray::geometry {9060 19100} {4 2} c]
test_error selector_caps_code { assora::resarray::node_caps $g tt 2 } "*not one of the 2 legs*"
test_error selector_geometry_side { assora::resarray::geometry {9060} {1} a } "*side must be b or c*"
test_error selector_geometry_counts { assora::resarray::geometry {9060 19100} {1} c } "*2 legs but 1*"
test_error selector_geometry_short { assora::resarray::geometry {600} {1} c } "*below*"

# the two sides are one drawing with the node names exchanged
set caps_c [assora::resarray::node_caps $g tt 0]
set caps_b [assora::resarray::node_caps [assora::resarray::geometry {9060 19100} {4 2} b] tt 0]
test selector_side_mirror { near [dict get $caps_b C] [dict get $caps_c B] 1e-12 }

# an off leg's body sits whole on the node at its resistor end
set longer [assora::resarray::node_caps [assora::resarray::geometry {9060 19100} {4 2} c] tt 0]
set g_long [assora::resarray::geometry {9060 19100} {4 2} c]
test selector_off_leg_body {
    set wires [assora::resarray::wire_caps $g_long]
    set row [lindex [dict get $g_long rows] 1]
    set leg [dict get [assora::resarray::row_caps $row tt 0] leg cap]
    set off [expr {$leg + [dict get $wires L1] + [assora::resarray::body_cap 19100 tt]}]
    set on_only [assora::resarray::node_caps [assora::resarray::geometry {9060} {4} c] tt 0]
    expr {[dict get $longer B] - [dict get $on_only B] > $off}
}

# bus wiring estimate from the drawn shapes
test selector_estimate_nets { dict keys [assora::resarray::estimate_for {2160} {1} c] } {C B}
test selector_estimate_shape_nets {
    set g [assora::resarray::geometry {2160} {1} c]
    lsort -unique [lmap shape [assora::resarray::shapes $g] {lindex $shape 5}]
} {B C DUMMY0 DUMMY2 G0 L0 R0 R1 R2 VDD}
test selector_estimate_ties_reach_ring {
    set g [assora::resarray::geometry {2160} {1} c]
    set ring [assora::guardring::geometry ptap {*}[dict get $g bbox]]
    lassign [dict get $ring outer] rx1 ry1 rx2 ry2
    lassign [assora::resarray::tie_shapes $g $ring VSS] low high
    list [expr {[lindex $low 2] - $ry1}] [expr {$ry2 - [lindex $high 4]}]
} {60 60}
test selector_estimate_shortest_leg {
    expr {[dict get [assora::resarray::estimate_for {660} {1} c] B] > 0}
}
test_error selector_estimate_leg_past_limit {
    assora::resarray::estimate_for {655} {1} c
} "*below 660 nm*"
test selector_estimate_ring_closest {
    expr {[dict get [assora::resarray::estimate_in_ring {2160} {1} c 300] C] > 0}
}
test_error selector_estimate_ring_past_limit {
    assora::resarray::estimate_in_ring {2160} {1} c 299
} "*below 300 nm*"
test_error selector_estimate_ring_kind {
    set g [assora::resarray::geometry {2160} {1} c]
    assora::resarray::estimate $g [assora::guardring::geometry ntap {*}[dict get $g bbox]]
} "*ptap ring, got 'ntap'*"
test_error selector_estimate_leg_garbled {
    assora::resarray::estimate_for {2160 5x00} {1 1} c
} "*whole nm*"
test_error selector_estimate_fingers_missing {
    assora::resarray::estimate_in_ring {2160 5000} {1} c
} "*2 legs but 1*"

# switch sizing rounds up to an even finger count
test selector_switches_even { assora::resarray::size_switches {9060} 0.05 } 12
test selector_switches_share {
    set ron [assora::resarray::ron tt 12 0 1.45 1.8]
    expr {$ron <= 0.05 * [assora::resarray::leg_ohms 9060 tt] && [assora::resarray::ron tt 10 0 1.45 1.8] > 0.05 * [assora::resarray::leg_ohms 9060 tt]}
}
