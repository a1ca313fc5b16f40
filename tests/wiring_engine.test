# Wiring capacitance engine tests
source layout/primitives/wiring.tcl

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# fringe share within d nm for a decay of m per um, written out again for the hand calculations
proc fringe {m d} {
    expr {0.6366 * atan($m * $d / 1000.0)}
}

# capacitance of one pair, zero when the engine gives none
proc pair {pairs first second} {
    set key [lsort [list $first $second]]
    expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}
}

# inputs
test_error wiring_layer_garbled {
    assora::wiring::couplings {{metal9 0 0 100 100 A}}
} "*unknown layer 'metal9'*"
test_error wiring_shape_short {
    assora::wiring::couplings {{metal1 0 0 100 100}}
} "*is not {layer x1 y1 x2 y2 net}*"
test_error wiring_coordinate_garbled {
    assora::wiring::couplings {{metal1 0 0 1e3 100 A}}
} "*'1e3' of metal1 is not whole nm*"
test_error wiring_shape_empty {
    assora::wiring::couplings {{metal1 0 0 0 100 A}}
} "*empty metal1 shape*"
test_error wiring_no_net {
    assora::wiring::couplings {{metal1 0 0 100 100 {}}}
} "*has no net*"
test_error wiring_tap_off_substrate {
    assora::wiring::couplings {{psubdiff 0 0 500 500 X}} B
} "*p-tap on net X, but the substrate is 'B'*"
test_error wiring_nets_overlap {
    assora::wiring::couplings {{metal3 0 0 1000 1000 A} {metal3 500 0 1500 1000 B}}
} "*metal3 of nets A and B overlap*"
test wiring_no_shapes { dict size [assora::wiring::couplings {}] } 0
test wiring_totals_absent_net {
    dict get [assora::wiring::totals {{metal1 0 0 1000 1000 A}} {A Z}] Z
} 0.0

# hand calculations on the untied substrate
# a lone metal1 wire of 10 um by 1 um: area and perimeter
test wiring_hand_alone {
    set pairs [assora::wiring::couplings {{metal1 0 0 10000 1000 A}}]
    near [dict get $pairs {{} A}] [expr {(25.78 * 10 + 40.57 * 22) / 1000}] 1e-9
}
# two wires 0.5 um apart: sidewall coupling over (spacing + 0.25 um)
test wiring_hand_sidewall {
    set pairs [assora::wiring::couplings {{metal1 0 0 10000 1000 A} {metal1 0 1500 10000 2500 B}}]
    near [dict get $pairs {A B}] [expr {44 * 10 / (0.5 + 0.25) / 1000}] 1e-9
}
# metal1 0.3 um from an li strip 0.5 um wide: fringe from each edge onto the other layer
test wiring_hand_fringe {
    set pairs [assora::wiring::couplings {{metal1 0 0 10000 1000 A} {li 0 1300 10000 1800 B}}]
    set m [expr {0.02 * 114.20}]
    set hand [expr {(59.50 * 10 * ([fringe $m 800] - [fringe $m 300]) \
        + 34.70 * 10 * ([fringe $m 1300] - [fringe $m 300])) / 1000}]
    near [dict get $pairs {A B}] $hand 1e-9
}
# facing metal3 plates 1 um apart: sidewall of 74 aF/um over (1 + 0.4) um, half from each edge
test wiring_hand_metal3_sidewall {
    set pairs [assora::wiring::couplings {{metal3 0 0 1000 1000 A} {metal3 2000 0 3000 1000 B}}]
    near [dict get $pairs {A B}] [expr {74 * 1 / 1.4 / 1000}] 1e-9
}
# li 10 um by 1 um over a p-tap that reaches past the halo on every side: the area goes to
# the substrate at 36.99 aF/um2, not as overlap on diffusion, and the edges swap the
# substrate fringe for 44.27 aF/um onto the tap at the li's own decay
test wiring_hand_li_over_tap {
    set pairs [assora::wiring::couplings {{psubdiff -9000 -9000 19000 10000 B} {li 0 0 10000 1000 X}} B]
    set m [expr {0.02 * 36.99}]
    set hand [expr {(36.99 * 10 + 22 * (40.70 + (44.27 - 40.70) * [fringe $m 8000])) / 1000}]
    near [dict get $pairs {B X}] $hand 1e-9
}
# no sidewall coupling at the 8 um halo, some just inside it
test wiring_halo_past {
    dict exists [assora::wiring::couplings {{metal1 0 0 10000 1000 A} {metal1 0 9000 10000 10000 B}}] {A B}
} 0
test wiring_halo_inside {
    dict exists [assora::wiring::couplings {{metal1 0 0 10000 1000 A} {metal1 0 8995 10000 9995 B}}] {A B}
} 1

# the result does not depend on the order of the shapes
test wiring_order {
    set a {metal1 0 0 10000 500 A}
    set b {metal2 2000 600 9000 900 B}
    set c {li 1000 -800 3000 200 C}
    set forward [assora::wiring::couplings [list $a $b $c]]
    set backward [assora::wiring::couplings [list $c $b $a]]
    set same 1
    dict for {key value} $forward {
        if {![near $value [dict get $backward $key] 1e-12]} { set same 0 }
    }
    expr {$same && [dict size $forward] == [dict size $backward]}
}

# a contact cut counts only where it reaches the edge of a conductor, here facing li of B
set plates {{li 0 0 2000 2000 A} {metal1 0 0 2000 2000 A} {li -800 0 -300 2000 B}}
set bare_plates [assora::wiring::couplings $plates]
test wiring_cut_inside {
    set pairs [assora::wiring::couplings [concat $plates {{viali 5 500 175 1500 A}}]]
    near [dict get $pairs {{} A}] [dict get $bare_plates {{} A}] 1e-12
}
test wiring_cut_at_edge {
    set pairs [assora::wiring::couplings [concat $plates {{viali 0 500 170 1500 A}}]]
    expr {[near [dict get $pairs {{} A}] [dict get $bare_plates {{} A}] 1e-6] ? 0 : 1}
}

# the substrate share of a net is never negative: the source of the smallest isolated row
source layout/primitives/mosrow.tcl
test wiring_substrate_not_negative {
    set pairs [assora::mosrow::couplings [assora::mosrow::geometry nfet_01v8_lvt 420 150 1 0 iso]]
    dict get $pairs {{} S}
} 0.0

# against Magic's extraction of the same shapes after a GDS round trip (8.3.629, sky130A),
# to 0.05 %: cut edges over diffusion on the substrate and in an n-well, via1 cut edges
# over li, beside a p-tap, and over li on a p-tap
set magic_cases {
    cut_over_ndiff {{ndiff 845 0 1125 420 N} {li 900 -360 1070 440 D} {metal1 855 0 1115 420 D}
        {viali 900 60 1070 360 D}} {} {{} D 0.13468 D N 0.00681}
    cut_over_pdiff_in_well {{nwell 0 -700 2000 1000 W} {pdiff 845 0 1125 420 N} {li 900 -360 1070 440 D}
        {metal1 855 0 1115 420 D} {viali 900 60 1070 360 D}} {} {{} D 0.09312 D W 0.04181 D N 0.00681 {} W 0.408}
    via_over_li {{metal1 0 0 260 1000 D} {via1 0 30 260 970 D} {metal2 0 0 260 1000 D}
        {li -1960 -1000 -1040 11000 X}} {} {{} D 0.19032 D X 0.01756 {} X 1.46006}
    metal2_by_tap {{metal2 0 0 260 10000 D} {psubdiff -2000 -1000 -1000 11000 B}} B {B D 0.82344}
    via_by_tied_li {{metal1 0 0 260 1000 D} {via1 0 30 260 970 D} {metal2 0 0 260 1000 D}
        {psubdiff -2000 -1000 -1000 11000 B} {li -1960 -1000 -1040 11000 B}
        {psc -1880 10500 -1120 10900 B}} B {B D 0.21835}
    li_on_tap {{metal1 0 0 260 1000 D} {via1 0 30 260 970 D} {metal2 0 0 260 1000 D}
        {psubdiff -2000 -1000 -1000 11000 B} {li -1960 -1000 -1040 11000 X}} B {B D 0.2008 D X 0.01756 B X 1.46167}
}
foreach {name shapes substrate expected} $magic_cases {
    set pairs [assora::wiring::couplings $shapes $substrate]
    foreach {first second value} $expected {
        test wiring_magic_${name}_[join [lmap net [list $first $second] {expr {$net eq "" ? "sub" : $net}}] _] {
            near [pair $pairs $first $second] $value 5e-4
        }
    }
}

# res_high_po legs and via2 against Magic in the same way, to 0.05 %: a leg alone, beside a
# longer leg, with its head wired up to metal2, under wires of other nets, over an n-well,
# a wire over a body, and via2 cuts at the edge of their metal
set leg {{xpc 0 0 2160 350 A} {li 0 0 2160 350 A} {xhrpoly 2160 0 4160 350 R}
    {xpc 4160 0 6320 350 B} {li 4160 0 6320 350 B}}
set resistor_cases [list \
    leg_alone $leg {} {{} A 0.416957 A B 0.00417056} \
    legs_stacked [concat $leg {{xpc 0 1000 2160 1350 C} {li 0 1000 2160 1350 C}
        {xhrpoly 2160 1000 8160 1350 S} {xpc 8160 1000 10320 1350 D} {li 8160 1000 10320 1350 D}}] {} \
        {{} A 0.291303 {} B 0.416957 {} C 0.294683 A C 0.139443 C D 0.00145358} \
    leg_wired [concat $leg {{viali 200 90 1960 260 A} {viali 4360 90 6120 260 B}
        {metal1 140 30 2020 320 A} {metal1 4300 30 6180 320 B} {via1 200 45 1960 305 A}
        {via1 4360 45 6120 305 B} {metal2 -2000 -25 2020 375 A} {metal2 4300 -25 8000 375 B}}] {} \
        {{} A 0.895782 {} B 0.869375 A B 0.0178092} \
    leg_under_wires [concat $leg {{metal1 140 30 2020 320 M} {metal2 -500 -25 1500 375 N}
        {metal3 1000 -100 3000 600 P}}] {} \
        {{} M 0.157096 {} N 0.172557 {} P 0.217237 A M 0.0788043 A N 0.00898982 M N 0.0860013} \
    leg_over_well [concat {{nwell -9000 -9000 20000 10000 W}} $leg] {} {{} A 0.247147 A W 0.178665} \
    wire_over_body [concat $leg {{metal1 2400 25 3900 325 M}}] {} {{} M 0.134198 A M 0.0155542} \
    via2_at_edge {{metal2 0 0 280 1000 D} {via2 0 40 280 960 D} {metal3 0 0 280 1000 D}
        {metal2 -1200 -1000 -700 11000 X}} {} {{} D 0.168922 D X 0.0607482} \
    via2_by_wires {{metal2 0 0 280 1000 D} {via2 0 40 280 960 D} {metal3 0 0 280 1000 D}
        {metal2 780 -1000 1280 2000 X} {metal3 -900 -500 -500 1500 Y}} {} \
        {{} D 0.129666 D X 0.0773414 D Y 0.0903365}]
foreach {name shapes substrate expected} $resistor_cases {
    set pairs [assora::wiring::couplings $shapes $substrate]
    foreach {first second value} $expected {
        test wiring_magic_${name}_[join [lmap net [list $first $second] {expr {$net eq "" ? "sub" : $net}}] _] {
            near [pair $pairs $first $second] $value 5e-4
        }
    }
}
