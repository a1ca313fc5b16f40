# RF measurement tests
source lib/spice.tcl
source lib/rf.tcl
set cases tests/cases/rf
set work build/test/rf

proc read_case {name} {
    global cases
    set in [open [file join $cases $name]]
    set text [read $in]
    close $in
    return $text
}
proc case_table {name} {
    global cases
    rf::read_table [file join $cases $name]
}

# run a deck from the cases in its own folder
proc run_case {name {map {}}} {
    global work
    puts "running $name.sp in ngspice"
    flush stdout
    spice::run [file join $work $name] $name [string map $map [read_case $name.sp]]
    return [file join $work $name]
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}
set pi [expr {acos(-1)}]

# RC lowpass by hand, 1 kohm and 1 pF
proc lowpass {f} {
    global pi
    set x [expr {2 * $pi * $f * 1e3 * 1e-12}]
    list [expr {1.0 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}]
}

# tables written by ngspice
#
# lowpass_ac.txt and pad_noise.txt are kept as ngspice 45 wrote them for
# lowpass.sp and pad.sp. The first holds the complex v(out) and the real
# gain of an ac plot, the second a whole noise1 plot with the scale repeated.
test rf_read_fixture_columns {
    dict keys [case_table lowpass_ac.txt]
} {frequency v(out).re v(out).im gain}
test rf_read_fixture_complex {
    set table [case_table lowpass_ac.txt]
    set verdict {}
    foreach f [rf::column $table frequency] re [rf::column $table v(out).re] im [rf::column $table v(out).im] {
        lassign [lowpass $f] hand_re hand_im
        lappend verdict [expr {[relative $re $hand_re 1e-6] && [relative $im $hand_im 1e-6]}]
    }
    lsort -unique $verdict
} 1
test rf_read_fixture_real {
    set table [case_table lowpass_ac.txt]
    near [lindex [rf::column $table gain] 4] [expr {hypot([lindex [rf::column $table v(out).re] 4], [lindex [rf::column $table v(out).im] 4])}] 1e-8
} 1
test rf_read_scale_repeated {
    set table [case_table pad_noise.txt]
    list [lindex [dict keys $table] 0] [llength [lsearch -all [dict keys $table] frequency]] [llength [rf::column $table onoise_spectrum]]
} {frequency 1 2}
test rf_read_scale_repeated_complex {
    dict keys [case_table scale_copy_complex.txt]
} {frequency v(out).re v(out).im}
test rf_read_live_run {
    set folder [run_case lowpass]
    set live [rf::read_table [file join $folder lowpass_ac.txt]]
    set kept [case_table lowpass_ac.txt]
    expr {[dict keys $live] eq [dict keys $kept] && [rf::column $live v(out).im] eq [rf::column $kept v(out).im]}
} 1
test rf_column_case {
    llength [rf::column [case_table lowpass_ac.txt] V(OUT).RE]
} 7
test_error rf_column_missing {
    rf::column [case_table lowpass_ac.txt] v(in).re
} {rf: column v(in).re missing}

# broken tables
test_error rf_read_missing { rf::read_table [file join $cases no_such.txt] } {rf: table*not found}
test_error rf_read_empty { case_table garbled_empty.txt } {rf: table*is empty}
test_error rf_read_no_header { case_table garbled_no_header.txt } {rf: table*has no header}
test_error rf_read_no_rows { case_table garbled_no_rows.txt } {rf: table*has no rows}
test_error rf_read_scale_only { case_table garbled_scale_only.txt } {rf: table*no column besides the scale}
test_error rf_read_nan { case_table garbled_nan.txt } {rf: a field in row 2 of*'nan'}
test_error rf_read_inf { case_table garbled_inf.txt } {rf: a field in row 2 of*'-inf'}
test_error rf_read_word { case_table garbled_word.txt } {rf: a field in row 2 of*'1.2e-3x'}
test_error rf_read_short_row { case_table garbled_short_row.txt } {rf: row 2 of*has 2 fields, expected 3}
test_error rf_read_long_row { case_table garbled_long_row.txt } {rf: row 1 of*has 4 fields, expected 3}
test_error rf_read_thrice { case_table garbled_thrice.txt } {rf: column v(out) appears 3 times*}
test_error rf_read_repeated { case_table garbled_repeated.txt } {rf: column v(out) repeated*}
test_error rf_read_scale_copy { case_table garbled_scale_copy.txt } {rf: column frequency*does not repeat the scale}

# centre frequency
#
# Samples of a parabola in log frequency put the refined peak exactly on
# its vertex, wherever it falls between samples.
proc parabola {peak count} {
    set freqs {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set f [expr {1e9 * 10 ** ($index / 20.0)}]
        lappend freqs $f
        lappend values [expr {-3.0 - 40.0 * log($f / $peak) ** 2}]
    }
    list $freqs $values
}
test rf_centre_early {
    lassign [parabola 1.234e9 21] freqs values
    set centre [rf::centre $freqs $values 1e9 1e10]
    list [relative [dict get $centre f] 1.234e9 1e-9] [near [dict get $centre value] -3.0 1e-9] [dict get $centre edge]
} {1 1 0}
test rf_centre_late {
    lassign [parabola 8.4e9 21] freqs values
    set centre [rf::centre $freqs $values 1e9 1e10]
    list [relative [dict get $centre f] 8.4e9 1e-9] [near [dict get $centre value] -3.0 1e-9] [dict get $centre edge]
} {1 1 0}
proc rounded {centre} {
    list [format %.6g [dict get $centre f]] [format %.6g [dict get $centre value]] [dict get $centre edge]
}
test rf_centre_larger_first {
    rounded [rf::centre {1 2 4 8 16 32 64} {0 5 0 1 0 4 0} 1 64]
} {2 5 0}
test rf_centre_larger_last {
    rounded [rf::centre {1 2 4 8 16 32 64} {0 4 0 1 0 5 0} 1 64]
} {32 5 0}
test rf_centre_refined_towards_neighbour {
    set centre [rf::centre {1 2 4} {0 5 4} 1 4]
    expr {[dict get $centre f] > 2 && [dict get $centre f] < 4 && [dict get $centre value] > 5}
} 1
test rf_centre_edge_low {
    rf::centre {1 2 3 4 5} {9 8 7 6 5} 2 5
} {f 2.0 value 8.0 edge 1}
test rf_centre_edge_high {
    rf::centre {1 2 3 4 5} {5 6 7 8 9} 1 4
} {f 4.0 value 8.0 edge 1}
test rf_centre_range_inclusive {
    rounded [rf::centre {1 2 4 8 16} {0 1 3 1 0} 2 8]
} {4 3 0}
test_error rf_centre_two_points {
    rf::centre {1 2 4 8 16} {0 1 3 1 0} 2 7.999
} {rf: fewer than 3 points*}
test_error rf_centre_lengths { rf::centre {1 2 3} {0 1} 1 3 } {rf: frequency and value lengths differ*}
test_error rf_centre_garbled { rf::centre {1 2 3} {0 1x 0} 1 3 } {rf: value is not a number: '1x'}
test_error rf_centre_falling { rf::centre {1 3 2} {0 1 0} 1 3 } {rf: frequency does not rise*}

# interpolation
test rf_at_middle { rf::at {1 2 4} {10 20 0} 3 } 10.0
test rf_at_sample { rf::at {1 2 4} {10 20 0} 2 } 20.0
test rf_at_ends { list [rf::at {1 2 4} {10 20 0} 1] [rf::at {1 2 4} {10 20 0} 4] } {10.0 0.0}
test_error rf_at_past_end { rf::at {1 2 4} {10 20 0} 4.001 } {rf: 4.001 lies outside*}
test_error rf_at_before_start { rf::at {1 2 4} {10 20 0} 0.999 } {rf: 0.999 lies outside*}
test_error rf_at_lengths { rf::at {1 2 4} {10 20} 2 } {rf: frequency and value lengths differ*}
test_error rf_at_garbled { rf::at {1 2 4} {10 nan 0} 2 } {rf: value is not a number: 'nan'}

# decibels and S-parameters from node voltages
test rf_db_unit { rf::db 0.6 -0.8 } 0.0
test rf_db_tenth { near [rf::db 0 0.1] -20.0 1e-12 } 1
test_error rf_db_zero { rf::db 0 0.0 } {rf: zero magnitude*}
test_error rf_db_garbled { rf::db 0.1 {} } {rf: imaginary part is not a number*}
test rf_s21_through { rf::s21_from_nodes 0.5 0 1 } 0.0
test rf_s21_source_scale { rf::s21_from_nodes 0 -1 2 } 0.0
test rf_s21_pad { near [rf::s21_from_nodes 0.25 0 1] [expr {20 * log10(0.5)}] 1e-12 } 1
test rf_s11_factor_two { near [rf::s11_from_nodes 0.6 0 1] [expr {20 * log10(0.2)}] 1e-12 } 1
test rf_s11_short { rf::s11_from_nodes 0 0 1 } 0.0
test rf_s11_reactive { near [rf::s11_from_nodes 0.5 0.25 1] [expr {20 * log10(0.5)}] 1e-12 } 1
test_error rf_s11_matched { rf::s11_from_nodes 0.5 0 1 } {rf: zero magnitude*}
test_error rf_s21_no_source { rf::s21_from_nodes 0.5 0 0 } {rf: source voltage 0.0 is not positive}
test_error rf_s11_garbled { rf::s11_from_nodes 0.5x 0 1 } {rf: port 1 voltage is not a number*}

# S-parameters against the .sp analysis
set folder [run_case network]
set parameters [rf::read_table [file join $folder network_sp.txt]]
set nodes [rf::read_table [file join $folder network_ac.txt]]
proc worst_difference {parameter measure node} {
    global parameters nodes
    set differences {}
    foreach pre [rf::column $parameters $parameter.re] pim [rf::column $parameters $parameter.im] \
        nre [rf::column $nodes $node.re] nim [rf::column $nodes $node.im] {
        lappend differences [expr {[rf::$measure $nre $nim 1] - [rf::db $pre $pim]}]
    }
    rf::worst_abs $differences
}
test rf_s21_against_sp { near [worst_difference s_2_1 s21_from_nodes v(b2)] 0 0.01 } 1
test rf_s11_against_sp { near [worst_difference s_1_1 s11_from_nodes v(b1)] 0 0.01 } 1
test rf_network_frequencies {
    expr {[rf::column $parameters frequency] eq [rf::column $nodes frequency]}
} 1

# noise factor
test rf_noise_factor { rf::noise_factor 4e-18 1e-18 } 4.0
test rf_nf_db { near [rf::nf_db 4e-18 1e-18] 6.0206 1e-4 } 1
test rf_nf_noiseless { rf::nf_db 1e-18 1e-18 } 0.0
test_error rf_nf_below_source { rf::nf_db 0.999e-18 1e-18 } {rf: total noise*below the source noise*}
test_error rf_nf_source_zero { rf::nf_db 1e-18 0 } {rf: source noise 0.0 is not positive}
test_error rf_nf_source_negative { rf::nf_db 1e-18 -1e-18 } {rf: source noise*is not positive}
test_error rf_nf_garbled { rf::nf_db 1e-18x 1e-18 } {rf: total noise is not a number*}

# device noise of the 6 dB pad at 290 K, whose noise figure is its loss
test rf_noise_devices {
    dict keys [rf::noise_powers [case_table pad_noise.txt] 1e8]
} {r1 r2 r3 ra1 ra2 ra3 rl rs}
test rf_noise_shares_sum {
    set shares [rf::noise_shares [case_table pad_noise.txt] Rs Rl 5e8]
    list [dict keys $shares] [near [tcl::mathop::+ {*}[dict values $shares]] 3.0 1e-6]
} {{r1 r2 r3 ra1 ra2 ra3} 1}
test rf_noise_figure_pad_hand {
    near [rf::noise_figure [case_table pad_noise.txt] rs rl 1e8] [expr {10 * log10(4)}] 0.005
} 1
test rf_noise_figure_without_load {
    expr {[rf::noise_figure [case_table pad_noise.txt] rs "" 1e8] > 9}
} 1
test_error rf_noise_source_missing {
    rf::noise_shares [case_table pad_noise.txt] r9 rl 1e8
} {rf: no noise from device r9*}
test_error rf_noise_load_missing {
    rf::noise_figure [case_table pad_noise.txt] rs r9 1e8
} {rf: no noise from device r9*}
test_error rf_noise_source_silent {
    rf::noise_shares [case_table pad_noise.txt] ra1 rl 1e8
} {rf: source noise 0.0 is not positive}
test_error rf_noise_not_adding_up {
    rf::noise_powers [case_table garbled_noise_sum.txt] 1e8
} {rf: device noise adds up to*not the total*}
test_error rf_noise_no_devices {
    rf::noise_powers [case_table garbled_noise_devices.txt] 1e8
} {rf: no device noise*}
test_error rf_noise_not_a_noise_table {
    rf::noise_powers [case_table lowpass_ac.txt] 1e8
} {rf: column onoise_spectrum missing}
test_error rf_noise_past_sweep {
    rf::noise_figure [case_table pad_noise.txt] rs rl 2e9
} {rf: 2000000000.0 lies outside*}

# noise figure against the .sp analysis and by hand
#
# The .sp analysis refers its noise figure to the circuit temperature and
# leaves flicker noise out, so the decks run at 290 K and the transistor
# stage is compared at 10 GHz, where flicker adds under 0.05 dB.
set folder [run_case pad]
set pad_sp [rf::read_table [file join $folder pad_sp.txt]]
set pad_noise [rf::read_table [file join $folder pad_noise.txt]]
test rf_nf_pad_against_sp {
    near [rf::noise_figure $pad_noise rs rl 1e9] [rf::at [rf::column $pad_sp frequency] [rf::column $pad_sp nf.re] 1e9] 0.01
} 1
test rf_nf_pad_against_hand {
    near [rf::noise_figure $pad_noise rs rl 1e9] [expr {10 * log10(4)}] 0.005
} 1

# keep the pad at 27 C and only the source at 290 K, so F = 1 + 3 T / 290
set folder [run_case pad_warm]
set warm [rf::read_table [file join $folder pad_warm_noise.txt]]
test rf_nf_pad_warm_against_hand {
    near [rf::noise_figure $warm rs rl 1e8] [expr {10 * log10(1 + 3 * 300.15 / 290)}] 0.005
} 1

set folder [run_case stage [list KIT [spice::kit_library]]]
set stage_sp [rf::read_table [file join $folder stage_sp.txt]]
set stage_noise [rf::read_table [file join $folder stage_noise.txt]]
set stage_ac [rf::read_table [file join $folder stage_ac.txt]]
proc stage_sp {name} {
    global stage_sp
    rf::at [rf::column $stage_sp frequency] [rf::column $stage_sp $name] 1e10
}
proc stage_ac {name} {
    global stage_ac
    rf::at [rf::column $stage_ac frequency] [rf::column $stage_ac $name] 1e10
}
test rf_nf_stage_against_sp {
    near [rf::noise_figure $stage_noise rs rl 1e10] [stage_sp nf.re] 0.1
} 1
test rf_nf_stage_shares {
    set shares [rf::noise_shares $stage_noise rs rl 1e10]
    set sum [tcl::mathop::+ {*}[dict values $shares]]
    list [near [expr {10 * log10(1 + $sum)}] [rf::noise_figure $stage_noise rs rl 1e10] 1e-9] \
        [expr {[dict get $shares m.x1.msky130_fd_pr__nfet_01v8] > 0.1 * $sum}]
} {1 1}
test rf_s21_stage_against_sp {
    near [rf::s21_from_nodes [stage_ac v(b2).re] [stage_ac v(b2).im] 1] [rf::db [stage_sp s_2_1.re] [stage_sp s_2_1.im]] 0.01
} 1
test rf_s11_stage_against_sp {
    near [rf::s11_from_nodes [stage_ac v(b1).re] [stage_ac v(b1).im] 1] [rf::db [stage_sp s_1_1.re] [stage_sp s_1_1.im]] 0.01
} 1

# kick ratio on made-up traces
proc ringing {end tkick step} {
    global pi
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $end + 1e-18} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        if {$t < $tkick} {
            lappend values 0.0
        } else {
            lappend values [expr {exp(-($t - $tkick) / 20e-9) * sin(2 * $pi * 1e9 * ($t - $tkick))}]
        }
    }
    list $times $values
}
test rf_kick_decay {
    lassign [ringing 45e-9 5e-9 10e-12] times values
    relative [rf::kick_ratio $times $values 5e-9] [expr {exp(-1.5)}] 0.01
} 1
test rf_kick_trace_complete {
    lassign [ringing 45e-9 5e-9 1e-12] times values
    string is double [rf::kick_ratio $times $values 5e-9]
} 1
test_error rf_kick_trace_short {
    lassign [ringing 44.999e-9 5e-9 1e-12] times values
    rf::kick_ratio $times $values 5e-9
} {rf: the trace ends before 4.5e-08 s}
test_error rf_kick_early_sparse {
    rf::kick_ratio {0 3e-9 6e-9 9e-9 30e-9 32e-9 34e-9 36e-9 38e-9 40e-9} {0 1 -1 0 0 1 -1 1 -1 0} 0
} {rf: fewer than 5 samples from*}
test rf_kick_early_five {
    rf::kick_ratio {0 3e-9 6e-9 9e-9 10e-9 30e-9 32e-9 34e-9 36e-9 38e-9 40e-9} {0 1 -1 0 0 0 0.5 -0.5 0.5 -0.5 0} 0
} 0.5
test_error rf_kick_late_sparse {
    rf::kick_ratio {0 2e-9 4e-9 6e-9 8e-9 30e-9 34e-9 37e-9 40e-9} {0 1 -1 1 -1 0 1 -1 0} 0
} {rf: fewer than 5 samples from*}
test_error rf_kick_no_ringing {
    lassign [ringing 45e-9 5e-9 10e-12] times values
    rf::kick_ratio $times [lmap value $values {expr {0.0}}] 5e-9
} {rf: no ringing right after the kick}
test_error rf_kick_lengths {
    rf::kick_ratio {0 1e-9 2e-9} {0 1} 0
} {rf: time and value lengths differ*}
test_error rf_kick_garbled {
    rf::kick_ratio {0 1e-9 x} {0 1 2} 0
} {rf: time is not a number: 'x'}

# kick ratio against a parallel RLC of known Q
#
# The free ringing of a parallel RLC decays as exp(-pi f0 t / Q), so the
# ratio is exp(-pi f0 30 ns / Q). The kick time is the end of the 1 ns
# current pulse, so both windows hold free ringing. Taken at the start of
# the pulse, the early window would hold the driven nanosecond at half
# amplitude and the ratio would read about 5 % high at 1.5 GHz and Q = 100.
set f0 1.5e9
set q 100.0
set inductance 1e-9
set capacitance [expr {1.0 / ((2 * $pi * $f0) ** 2 * $inductance)}]
set resistance [expr {$q * 2 * $pi * $f0 * $inductance}]
set folder [run_case ringing [list RESISTANCE $resistance INDUCTANCE $inductance CAPACITANCE $capacitance]]
set ringing [rf::read_table [file join $folder ringing.txt]]
test rf_kick_rlc {
    set ratio [rf::kick_ratio [rf::column $ringing time] [rf::column $ringing v(top)] 6.02e-9]
    relative $ratio [expr {exp(-$pi * $f0 * 30e-9 / $q)}] 0.01
} 1

# reflection peak, spread and worst value
test rf_gamma_peak_middle { rf::gamma_peak {-20 -10 -15} } -10.0
test rf_gamma_peak_first { rf::gamma_peak {-10 -20 -15} } -10.0
test rf_gamma_peak_last { rf::gamma_peak {-20 -15 -10} } -10.0
test_error rf_gamma_peak_empty { rf::gamma_peak {} } {rf: no reflection given}
test_error rf_gamma_peak_garbled { rf::gamma_peak {-20 -1o} } {rf: reflection is not a number: '-1o'}
test rf_spread_largest_last { rf::spread_pct {100 105 110} } 10.0
test rf_spread_largest_first { rf::spread_pct {110 105 100} } 10.0
test rf_spread_least_middle { rf::spread_pct {105 100 110} } 10.0
test rf_spread_one { rf::spread_pct {2.5} } 0.0
test_error rf_spread_zero { rf::spread_pct {100 0 110} } {rf: value 0.0 is not positive}
test_error rf_spread_negative { rf::spread_pct {100 -1e-9} } {rf: value*is not positive}
test_error rf_spread_empty { rf::spread_pct {} } {rf: no values given}
test_error rf_spread_garbled { rf::spread_pct {100 inf} } {rf: values is not a number: 'inf'}
test rf_worst_negative_middle { rf::worst_abs {3 -7.5 2} } -7.5
test rf_worst_negative_first { rf::worst_abs {-7.5 3 2} } -7.5
test rf_worst_positive_last { rf::worst_abs {-3 2 7.5} } 7.5
test rf_worst_small_negative { rf::worst_abs {-3 2} } -3.0
test_error rf_worst_empty { rf::worst_abs {} } {rf: no values given}
test_error rf_worst_garbled { rf::worst_abs {1 -} } {rf: values is not a number: '-'}

# fundamental of a sampled sine against its known amplitude
proc sampled {amplitude f count step {offset 0.0} {second 0.0}} {
    set times {}
    set values {}
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * 3.141592653589793 * $f * $t + 0.3) + $second * sin(4 * 3.141592653589793 * $f * $t)}]
    }
    return [list $times $values]
}
test rf_fundamental_sine { expr {abs([rf::fundamental {*}[sampled 0.25 1.5e9 2000 10e-12] 1.5e9 10] - 0.25) < 1e-3} }
test rf_fundamental_offset_harmonic {
    expr {abs([rf::fundamental {*}[sampled 0.1 1e9 3000 10e-12 0.7 0.05] 1e9 20] - 0.1) < 1e-3}
}
test_error rf_fundamental_short { rf::fundamental {*}[sampled 0.1 1e9 100 10e-12] 1e9 10 } "*shorter than 10 periods*"
test_error rf_fundamental_sparse { rf::fundamental {*}[sampled 0.1 1e9 40 0.2e-9] 1e9 5 } "*fewer than 8 samples*"
test_error rf_fundamental_garbled {
    lassign [sampled 0.1 1e9 2000 10e-12] times values
    rf::fundamental $times [lreplace $values 10 10 inf] 1e9 5
} "*not a number*"

# 1 dB compression against hand values
test rf_p1db_between { rf::p1db {-30 -20 -10 0} {15 15 14.5 13.5} } -5.0
test rf_p1db_early { rf::p1db {-30 -20 -10} {15 13.8 12} } [expr {-30 + 10 * 1.0 / 1.2}]
test rf_p1db_just_past { expr {abs([rf::p1db {-30 -20} {15 13.999}] - (-30 + 10 / 1.001)) < 1e-9} }
test_error rf_p1db_never { rf::p1db {-30 -20 -10} {15 14.5 14.01} } "*never falls*"
test_error rf_p1db_order { rf::p1db {-20 -30 -10} {15 14 13} } "*does not rise*"
test_error rf_p1db_garbled { rf::p1db {-30 -20} {15 x} } "*not a number*"

# nearest value in log: 3 lies nearer 4 than 2 in log (ln 4/3 < ln 3/2), in both
# orders, with whole numbers that must not divide as integers
test rf_nearest_log_above { rf::nearest_log {1 2 4 8} 3 } 2
test rf_nearest_log_other_order { rf::nearest_log {8 4 2 1} 3 } 1
test rf_nearest_log_tie_first { rf::nearest_log {1 4} 2 } 0
test rf_nearest_log_ends { list [rf::nearest_log {1 2 4} 0.1] [rf::nearest_log {1 2 4} 100] } {0 2}
test_error rf_nearest_log_empty { rf::nearest_log {} 1 } "*no values*"
test_error rf_nearest_log_garbled { rf::nearest_log {1 x 4} 2 } "*'x' is not a positive number*"
test_error rf_nearest_log_zero_target { rf::nearest_log {1 2} 0 } "*'0' is not a positive number*"
