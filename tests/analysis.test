# Gyrator hand analysis tests
source lib/spice.tcl
source analysis/gyrator.tcl
set work build/test/analysis
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}
proc cnear {value expected tolerance} {
    expr {[gyrator::cabs [gyrator::csub $value $expected]] <= $tolerance * [gyrator::cabs $expected]}
}
proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}
proc write_case {name text} {
    global work
    set path [file join $work $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# a curve on octave steps from 1 Hz
proc octaves {values} {
    set curve {}
    set frequency 1.0
    foreach value $values {
        lappend curve [list $frequency $value]
        set frequency [expr {$frequency * 2}]
    }
    return $curve
}

# the fc bound just past and just inside, on both sides
test analysis_fc_inside_high { near [gyrator::check_fc 1.0999e9 1e9] 9.99 1e-9 }
test analysis_fc_inside_low { near [gyrator::check_fc 0.9001e9 1e9] -9.99 1e-9 }
test_error analysis_fc_past_high { gyrator::check_fc 1.1001e9 1e9 } "*+10.01 % off .ac, past the 10 % bound*"
test_error analysis_fc_past_low { gyrator::check_fc 0.8999e9 1e9 } "*-10.01 % off .ac, past the 10 % bound*"
test_error analysis_fc_garbled { gyrator::check_fc 1.0x9 1e9 } "*not a number*"
test_error analysis_fc_zero_reference { gyrator::check_fc 1e9 0 } "*not positive*"

# peak search
test analysis_peak_middle_lower_side {
    lassign [gyrator::peak [octaves {1 2 9 10 8 2 1}]] fc top
    expr {[near $fc [expr {8 * pow(2, -1.0 / 6)}] 1e-9] && [near $top [expr {10 + 1.0 / 24}] 1e-9]}
}
test analysis_peak_middle_upper_side {
    lassign [gyrator::peak [octaves {1 2 8 10 9 2 1}]] fc top
    expr {[near $fc [expr {8 * pow(2, 1.0 / 6)}] 1e-9] && [near $top [expr {10 + 1.0 / 24}] 1e-9]}
}
test analysis_peak_greater_second { near [lindex [gyrator::peak [octaves {1 5 2 8 2 1}]] 0] 8 1e-9 }
test analysis_peak_greater_first { near [lindex [gyrator::peak [octaves {2 8 2 5 2 1}]] 0] 2 1e-9 }
test_error analysis_peak_first { gyrator::peak [octaves {10 4 3 2 1}] } "*peaks at the sweep edge (1.0 Hz)*"
test_error analysis_peak_last { gyrator::peak [octaves {1 2 3 4 10}] } "*peaks at the sweep edge (16.0 Hz)*"
test_error analysis_peak_short { gyrator::peak [octaves {1 2}] } "*too few*"

# -3 dB points with a steep lower and a slow upper skirt, and mirrored
test analysis_band_slow_upper {
    lassign [gyrator::bandwidth [octaves {1 4 8 10 8 7.5 5}]] lower upper
    expr {[near $lower 3.4052647140842467 1e-9] && [near $upper 36.04114338001267 1e-9]}
}
test analysis_band_slow_lower {
    lassign [gyrator::bandwidth [octaves {5 7.5 8 10 8 4 1}]] lower upper
    expr {[near $lower 1.7757483253290034 1e-9] && [near $upper 18.794427268838938 1e-9]}
}
test analysis_q {
    near [dict get [gyrator::measure [octaves {1 4 8 10 8 7.5 5}]] q] [expr {8 / (36.04114338001267 - 3.4052647140842467)}] 1e-9
}
test_error analysis_band_no_upper { gyrator::bandwidth [octaves {1 4 8 10 8 7.5 7.2}] } "*upper skirt stays above -3 dB*"
test_error analysis_band_no_lower { gyrator::bandwidth [octaves {7.2 7.5 8 10 8 4 1}] } "*lower skirt stays above -3 dB*"

# one run of code 00 on the schematic's netlist
puts "running code 00 on build/spice/gyrator.spice"
flush stdout
set run [gyrator::run_case $work zin_00 build/spice/gyrator.spice 00]
set data [dict get $run data]

# .ac data
set good [read_file $data]
test analysis_data_reads { expr {[llength [gyrator::read_curve $data]] > 100} }
test_error analysis_data_missing { gyrator::read_curve [file join $work no_such.data] } "*not found*"
test_error analysis_data_garbled {
    set lines [split $good \n]
    lset lines 5 " 1.0e+07 1.2x3 4.5"
    gyrator::read_curve [write_case garbled.data [join $lines \n]]
} "*'1.2x3' is not a number*"
test_error analysis_data_nan {
    gyrator::read_curve [write_case nan.data " frequency v(a) v(a)\n 1e7 nan 1\n 2e7 1 1\n 3e7 1 1\n"]
} "*'nan' is not a number*"
test_error analysis_data_short_row {
    gyrator::read_curve [write_case short.data " frequency v(a) v(a)\n 1e7 1 2\n 2e7 1\n 3e7 1 2\n"]
} "*cannot read*"
test_error analysis_data_no_header { gyrator::read_curve [write_case header.data " 1e7 1 2\n 2e7 1 2\n 3e7 1 2\n"] } "*frequency header*"
test_error analysis_data_falling {
    gyrator::read_curve [write_case falling.data " frequency v(a) v(a)\n 1e7 1 2\n 3e7 1 2\n 2e7 1 2\n"]
} "*does not rise*"
test_error analysis_data_truncated { gyrator::read_curve [write_case truncated.data " frequency v(a) v(a)\n 1e7 1 2\n"] } "*too few*"

# that run of code 00: roles, elements and both models against its .ac
set subckts [gyrator::parse_netlist [read_file build/spice/gyrator.spice]]
set roles [gyrator::roles [gyrator::flatten $subckts gyrator]]
set output [dict get $run output]
set elements [gyrator::elements $roles [spice::figures $output]]
set stored [gyrator::compare $elements [gyrator::read_curve $data]]
test analysis_roles { list [dict get $roles m4 path] [dict get $roles m3 path] [dict get $roles i1 path] [dict get $roles cb path] [dict get $roles ra path] } {xm4 xm3 xm5 xcb xra}
test analysis_roles_legs { llength [dict get $roles legs] } 4
test analysis_on_leg_stored { dict get $elements code_leg } xsel.xr0
test analysis_three_node_within { string is double [gyrator::check_fc [dict get $stored nodal fc] [dict get $stored ac fc]] }
test_error analysis_three_node_without_cb { gyrator::check_fc [dict get $stored bare fc] [dict get $stored ac fc] } "*past the 10 % bound*"
test_error analysis_equations_past { gyrator::check_fc [dict get $stored paper fc] [dict get $stored ac fc] } "*past the 10 % bound*"

# a garbled or missing figure in the ngspice output
test_error analysis_output_garbled {
    gyrator::elements $roles [spice::figures [regsub {xm4_gm = \S+} $output {xm4_gm = 3.05e-0x3}]]
} "*xm4_gm is not a number*"
test_error analysis_output_missing {
    gyrator::elements $roles [spice::figures [regsub {xm3_cgs = \S+\n} $output {}]]
} "*xm3_cgs missing*"

# on switch: the greatest gds wherever it stands
proc switch_case {conductances} {
    set legs {}
    set figures [dict create]
    set index 0
    foreach value $conductances {
        lappend legs [dict create leg [dict create path r$index] switch [dict create path s$index] node l$index]
        dict set figures s${index}_gds $value
        incr index
    }
    return [gyrator::on_leg $legs $figures]
}
test analysis_on_first { switch_case {1e-3 1e-12 2e-12} } 0
test analysis_on_last { switch_case {2e-12 1e-12 1e-3} } 2
test_error analysis_on_two { switch_case {1e-3 2e-5} } "*more than one selector switch*"
test_error analysis_on_none { switch_case {0 0} } "*no selector switch conducts*"

# netlist handling
set text [read_file build/spice/gyrator.spice]
test analysis_resize_mim {
    set resized [gyrator::resize_mim $text 20 20]
    set params [dict get [gyrator::roles [gyrator::flatten [gyrator::parse_netlist $resized] gyrator]] cb params]
    list [dict get $params w] [dict get $params l]
} {20 20}
test_error analysis_resize_garbled { gyrator::resize_mim $text 2x0 20 } "*not a positive number*"
test_error analysis_resize_no_mim { gyrator::resize_mim [regsub -line {^XCB .*$} $text {}] 20 20 } "*one MIM capacitor on node B, found 0*"
test_error analysis_role_extra_device {
    set extra [regsub -line {^(XM4 .*)$} $text "\\1\nXMX A C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1"]
    gyrator::roles [gyrator::flatten [gyrator::parse_netlist $extra] gyrator]
} "*xmx on the gyrator nodes has no role*"
test_error analysis_netlist_no_gyrator { gyrator::flatten [gyrator::parse_netlist ".subckt other a b\n.ends"] gyrator } "*no .subckt gyrator*"
test_error analysis_deck_code { gyrator::deck "" lib net $roles 2 data } "*not two bits*"

# equations (8) to (13) against a hand calculation
set hand [dict create gm3 2e-3 gm4 2e-3 gds3 1e-4 gds4 1e-4 rf 1e4 cgs3 1e-14 cgs4 1e-14]
set paper [gyrator::paper $hand]
test analysis_eq8 { near [dict get $paper G] 1.1e-3 1e-12 }
test analysis_eq9 { near [dict get $paper Rs] 25 1e-12 }
test analysis_eq10 { near [dict get $paper L] 5e-9 1e-12 }
test analysis_eq11 { near [dict get $paper C] 1e-14 1e-12 }
test analysis_eq12 { near [dict get $paper Q] 40 1e-12 }
test analysis_eq13 { near [dict get $paper fc] 22.507907903927654e9 1e-9 }
test_error analysis_eq_missing { gyrator::paper [dict remove $hand gds4] } "*gds4 is missing*"
test_error analysis_eq_zero { gyrator::paper [dict replace $hand gm3 0] } "*gm3 = 0 is not positive*"

# the paper's circuit at its resonance, w = 1e9 rad/s, is G beside R_A: 500 ohm
test analysis_paper_circuit {
    cnear [gyrator::paper_z {G 1e-3 Rs 0 L 1e-6 C 1e-12} 1000 [expr {1e9 / (2 * acos(-1))}]] {500 0} 1e-9
}

# three-node model against hand calculations at w = 1e9 rad/s
set w [expr {1e9 / (2 * acos(-1))}]
set zero [dict create gm3 0 gm4 0 gds3 0 gds4 0 g5 0 rf 1e-3 ra 1e300 ca 0 cb 0 cc 0 cab 0 cac 0 cbc 0 off {}]
test analysis_nodal_ideal {
    cnear [gyrator::nodal_z [dict merge $zero {gm3 1e-3 gm4 1e-3 cb 1e-12}] $w] {500 500} 1e-6
}
test analysis_nodal_rf_cc {
    cnear [gyrator::nodal_z [dict merge $zero {gm3 1e-3 gm4 1e-3 cb 1e-12 cc 1e-12 rf 1000}] $w] {1000 500} 1e-9
}
test analysis_nodal_conductances {
    cnear [gyrator::nodal_z [dict merge $zero {gm3 1e-3 gm4 1e-3 gds3 1e-3 gds4 5e-4 g5 5e-4 ra 1000}] $w] {250 0} 1e-6
}
test analysis_nodal_cac_series { cnear [gyrator::nodal_z [dict merge $zero {cac 1e-12 cb 1e-12}] $w] {0 -2000} 1e-6 }
test analysis_nodal_cab_series { cnear [gyrator::nodal_z [dict merge $zero {cab 1e-12 cc 1e-12}] $w] {0 -2000} 1e-6 }
test analysis_nodal_off_leg {
    cnear [gyrator::nodal_z [dict merge $zero {cac 1e-6 cb 1e-12 rf 1e15 off {{1000 1e-12}}}] $w] {1000 -1000.001} 1e-9
}
test_error analysis_nodal_missing { gyrator::nodal_z [dict remove $zero cb] $w } "*cb is missing*"

# one bench run of code 00 on the current netlist
if {[file exists build/spice/gyrator.spice]} {
    test analysis_bench_run {
        set result [gyrator::run_case $work zin_00 build/spice/gyrator.spice 00]
        string is double [gyrator::check_fc [dict get $result nodal fc] [dict get $result ac fc]]
    }
} else {
    test analysis_bench_run { error "build/spice/gyrator.spice not found, run make first" }
}
