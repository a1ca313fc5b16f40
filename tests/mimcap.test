# MIM capacitor generator tests
source layout/primitives/mimcap.tcl
set cases tests/cases/mimcap

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# sum the Cw capacitors of every net in an extracted netlist, fF
proc extracted_wiring {path} {
    set in [open $path]
    set caps [dict create]
    foreach line [split [read $in] \n] {
        if {![regexp {^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} continue
        if {![string is double -strict $value]} {
            close $in
            error "extracted_wiring: '$value' is not a number in $path"
        }
        foreach net [list $first $second] {
            dict set caps $net [expr {([dict exists $caps $net] ? [dict get $caps $net] : 0.0) + $value * 1e15}]
        }
    }
    close $in
    return $caps
}

# unit counts
test mimcap_one_unit { dict get [assora::mimcap::geometry 1 1 2000 2000] units_x } 1
test_error mimcap_zero_units_x { assora::mimcap::geometry 0 1 2000 2000 } "*units_x must be a whole number of at least 1*"
test_error mimcap_zero_units_y { assora::mimcap::geometry 1 0 2000 2000 } "*units_y must be a whole number of at least 1*"
test_error mimcap_negative_units { assora::mimcap::geometry -2 1 2000 2000 } "*units_x*"
test_error mimcap_units_garbled { assora::mimcap::geometry 4x 1 2000 2000 } "*units_x must be a whole number*"
test_error mimcap_units_empty { assora::mimcap::geometry "" 1 2000 2000 } "*units_x must be a whole number*"
test_error mimcap_arguments_missing { assora::mimcap::geometry 1 1 2000 } "*wrong # args*"

# unit sides at and just past the limits
test mimcap_side_at_minimum { llength [dict get [assora::mimcap::geometry 1 1 2000 2000] units] } 1
test mimcap_side_at_maximum { llength [dict get [assora::mimcap::geometry 1 1 30000 30000] units] } 1
test_error mimcap_width_below_minimum { assora::mimcap::geometry 1 1 1995 2000 } "*unit_w 1995 nm is outside 2000 to 30000 nm*"
test_error mimcap_length_below_minimum { assora::mimcap::geometry 1 1 2000 1995 } "*unit_l 1995 nm is outside*"
test_error mimcap_width_above_maximum { assora::mimcap::geometry 1 1 30005 2000 } "*unit_w 30005 nm is outside*"
test_error mimcap_length_above_maximum { assora::mimcap::geometry 1 1 2000 30005 } "*unit_l 30005 nm is outside*"
test_error mimcap_side_off_grid { assora::mimcap::geometry 1 1 2002 2000 } "*5 nm grid*"
test_error mimcap_side_garbled { assora::mimcap::geometry 1 1 10um 2000 } "*unit_w must be whole nm*"
test_error mimcap_side_fraction { assora::mimcap::geometry 1 1 2000.5 2000 } "*unit_w must be whole nm*"

# array layout
set g [assora::mimcap::geometry 3 2 5000 8000]
test mimcap_unit_count { llength [dict get $g units] } 6
test mimcap_unit_pitch {
    lassign [lindex [dict get $g units] 1] x1
    lassign [lindex [dict get $g units] 0] x0
    expr {$x1 - $x0}
} 6200
test mimcap_plate_enclosure {
    lassign [lindex [dict get $g wires] 0] layer px1 py1 px2 py2
    lassign [lindex [dict get $g units] end] ux1 uy1 ux2 uy2
    list $layer [expr {$px2 - $ux2}] [expr {$py2 - $uy2}]
} {metal3 140 140}
test mimcap_contact_inset {
    lassign [lindex [dict get $g units] 0] ux1 uy1 ux2 uy2
    lassign [lindex [dict get $g contacts] 0] cx1 cy1 cx2 cy2
    list [expr {$cx1 - $ux1}] [expr {$ux2 - $cx2}]
} {80 80}
test mimcap_straps {
    llength [lsearch -all -index 0 [dict get $g wires] metal4]
} [expr {6 + 2 * 2 + 3 * 1 + 1}]

# device capacitance by hand: 2 fF/um2 over (w + 0.15) by (l + 0.15) um
test mimcap_device_one_unit { near [dict get [assora::mimcap::device_for 1 1 2000 2000] total] [expr {2.0 * 2.15 * 2.15}] 1e-9 }
test mimcap_device_array {
    near [dict get [assora::mimcap::device_for 4 4 10000 10000] total] [expr {16 * 2.0 * 10.15 * 10.15}] 1e-9
}

# model values against the kit's nominal parameters
test mimcap_model_matches_kit {
    set in [open [file join $env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]]
    set text [read $in]
    close $in
    regexp {sw_cap_mim_ca = \{([0-9.e+-]+)\+} $text -> ca
    regexp {sw_cap_mim_dw = \{([0-9.e+-]+)\+} $text -> dw
    list [near [expr {$ca * 1e15}] $assora::mimcap::model_ca 1e-9] [near [expr {$dw * 1e6}] $assora::mimcap::model_dw 1e-9]
} {1 1}

# wiring by hand: a lone metal3 plate, then metal4 on it with and without a margin
test mimcap_wiring_lone_plate {
    set caps [assora::mimcap::wiring {{metal3 0 0 10000 10000 B}}]
    near [dict get $caps {B SUB}] [expr {(12.37 * 100 + 40.99 * 40) / 1000}] 1e-9
}
test mimcap_wiring_flush_plates {
    set caps [assora::mimcap::wiring {{metal3 0 0 10000 10000 B} {metal4 0 0 10000 10000 T}}]
    list [near [dict get $caps {B T}] 8.403 1e-9] [near [dict get $caps {SUB T}] [expr {36.68 * 40 / 1000}] 1e-9]
} {1 1}
test mimcap_wiring_margin {
    set caps [assora::mimcap::wiring {{metal3 -140 -140 10140 10140 B} {metal4 0 0 10000 10000 T}}]
    set share [expr {0.6366 * atan(0.02 * 84.03 * 0.14)}]
    near [dict get $caps {B T}] [expr {(84.03 * 100 + 70.52 * 40 * $share) / 1000}] 1e-9
}

# wiring against Magic's extraction of the same plates (8.3.629, sky130A)
test mimcap_wiring_magic_margin {
    set caps [assora::mimcap::wiring {{metal3 -2000 -2000 12000 12000 B} {metal4 0 0 10000 10000 T}}]
    list [near [dict get $caps {B T}] 10.7044 1e-4] [near [dict get $caps {SUB T}] 1.16377 1e-4] \
        [near [dict get $caps {B SUB}] 4.71996 1e-4]
} {1 1 1}

# wiring inputs
test_error mimcap_wiring_layer { assora::mimcap::wiring {{metal9 0 0 1000 1000 A}} } "*unknown layer 'metal9'*"
test_error mimcap_wiring_short {
    assora::mimcap::wiring {{metal3 0 0 1000 1000 A} {metal3 500 0 1500 1000 B}}
} "*metal3 of nets A and B overlap*"

# facing plates of two nets 1 um apart couple by 74 aF/um over (1 + 0.4) um
test mimcap_wiring_facing_nets {
    set caps [assora::mimcap::wiring {{metal3 0 0 1000 1000 A} {metal3 2000 0 3000 1000 B}}]
    near [dict get $caps {A B}] [expr {74 / 1.4 / 1000}] 1e-9
}

# estimate against the extraction of every sample in build/extracted
foreach {sample units} {min {1 1 2000 2000} 4x4 {4 4 10000 10000} 3x1 {3 1 5000 8000}} {
    set extracted [extracted_wiring build/extracted/sample_mim_$sample.spice]
    set estimate [assora::mimcap::estimate_for {*}$units]
    foreach net {TOP BOT} {
        test mimcap_estimate_${sample}_$net {
            near [dict get $estimate $net] [dict get $extracted $net] 0.01
        }
    }
}
test_error mimcap_extracted_garbled { extracted_wiring [file join $cases garbled.spice] } "*not a number*"
test_error mimcap_extracted_missing { extracted_wiring [file join $cases no_such.spice] } "*"

# sample scripts stop before drawing and name their estimate
foreach sample {min 4x4 3x1} {
    test mimcap_sample_${sample}_estimate {
        unset -nocomplain estimate device units
        source layout/cells/sample_mim_$sample.tcl
        expr {[{*}$estimate] eq [assora::mimcap::estimate_for {*}$units]
            && [dict get [{*}$device] count] == [lindex $units 0] * [lindex $units 1]}
    }
}
