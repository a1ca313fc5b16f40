# RF and bias testbench tests
source benches/bias.tcl
set cases tests/cases/rfbench
set work [file normalize build/test/rfbench]
file delete -force $work
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# write a small table as wrdata does
proc write_table {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# code levels and gain bits
test rfbench_level_high { rfbench::level 10 0 1.8 } 1.8
test rfbench_level_low { rfbench::level 10 1 1.8 } 0
test rfbench_level_other_order { list [rfbench::level 01 0 1.62] [rfbench::level 01 1 1.62] } {0 1.62}
test rfbench_gain_bits { lmap gain {0 1 2 3} {rfbench::gain_bits $gain} } {00 01 10 11}

# trim pins, TRIM4 first
test rfbench_trim_bits { lmap bias {0 18 31} {rfbench::trim_bits $bias} } {00000 10010 11111}
test rfbench_set_trim {
    rfbench::set_trim 18 1.62
} {{alter vtrim4 dc = 1.62} {alter vtrim3 dc = 0} {alter vtrim2 dc = 0} {alter vtrim1 dc = 1.62} {alter vtrim0 dc = 0}}
test_error rfbench_trim_past_top { rfbench::trim_bits 32 } "*bias code*"
test_error rfbench_trim_garbled { rfbench::trim_bits 1.5 } "*bias code*"

# testbench text
set corner [dict create name tt vdd 1.8 temp 27 header header.spice netlist cells.spice]
set lines [rfbench::testbench $corner 5 2 01 nodes]
test rfbench_testbench_codes {
    list [expr {"vband1 band1 0 0" in $lines}] [expr {"vband0 band0 0 1.8" in $lines}] \
        [expr {"vgain1 gain1 0 1.8" in $lines}] [expr {"vgain0 gain0 0 0" in $lines}]
} {1 1 1 1}
test rfbench_testbench_trim_pins {
    list [expr {"vtrim2 trim2 0 1.8" in $lines}] [expr {"vtrim0 trim0 0 1.8" in $lines}] \
        [expr {"vtrim4 trim4 0 0" in $lines}] [llength [lsearch -all -regexp $lines {^i(icg|ig2|ibs|i3r|ip1|isf) }]]
} {1 1 1 0}
test rfbench_testbench_source_at_290k { expr {"rs src p1 50 dtemp=-10.15" in $lines} }
test rfbench_testbench_open { llength [lsearch -all -regexp [rfbench::testbench $corner 5 2 01 open] {^(vs|rs|rl|vp1|vp2) }] } 0
test_error rfbench_testbench_ports { rfbench::testbench $corner 5 2 01 shorted } "*unknown port set*"

# magnitudes and the largest reflection
set path [write_table $work/complex.txt "frequency v(p2) v(p2)\n1e9 3 4\n2e9 0 -2\n"]
test rfbench_magnitudes { rfbench::magnitudes [rf::read_table $path] v(p2) 2.0 } {10.0 4.0}
test_error rfbench_magnitudes_real_column {
    set path [write_table $work/real.txt "frequency v(p2)\n1e9 3\n2e9 0\n"]
    rfbench::magnitudes [rf::read_table $path] v(p2) 1.0
} "*column v(p2).re missing*"
proc sp_entry {s11 s22} {
    return [dict create s11_trace $s11 s22_trace $s22]
}
test rfbench_gamma_s11_first { rfbench::gamma [dict create 00 [sp_entry {0.5 0.9} {0.1 0.2}]] } [rf::gamma_peak [list [expr {20 * log10(0.9)}]]]
test rfbench_gamma_s22_later_band {
    rfbench::gamma [dict create 00 [sp_entry {0.5 0.1} {0.1 0.2}] 01 [sp_entry {0.3} {1.2}]]
} [rf::gamma_peak [list [expr {20 * log10(1.2)}]]]
test_error rfbench_gamma_empty { rfbench::gamma [dict create] } "*"

# least headroom over the operating points
set output "headroom b0 g0 xm1 = 0.120\nheadroom b31 g2 xm5 = 0.049\nheadroom b31 g3 xm2 = 0.300"
test rfbench_headroom_least_middle { biasbench::headroom $output } {0.049 xm5 {b31 g2}}
test rfbench_headroom_least_first { lindex [biasbench::headroom "headroom b0 g0 xm1 = -0.01\nheadroom b0 g1 xm2 = 0.2"] 0 } -0.01
test rfbench_headroom_least_last { lindex [biasbench::headroom "headroom b0 g0 xm1 = 0.2\nheadroom b0 g1 xm2 = 0.051"] 1 } xm2
test_error rfbench_headroom_garbled { biasbench::headroom "headroom b0 g0 xm1 = nan" } "*headroom of xm1*"
test_error rfbench_headroom_missing { biasbench::headroom "i3_ua = 1e-4" } "*no headroom lines*"

# bias deck names every device once at each operating point, with the trim
# legs that are on at that code
set deck [biasbench::deck $corner]
test rfbench_bias_deck_points {
    list [llength [lsearch -all -regexp $deck {^echo "headroom b31 g3 }]] [llength [lsearch -all -regexp $deck {^echo "headroom b0 g3 }]] \
        [llength [lsearch -all -regexp $deck {^echo "headroom b0 g2 xref.xmx3 }]] [llength [lsearch -all -regexp $deck {^echo "headroom b31 g2 xref.xmx3 }]]
} [list [expr {([llength $biasbench::devices] + [llength $biasbench::high_legs]) / 2}] \
    [expr {([llength $biasbench::devices] + [llength $biasbench::low_legs]) / 2}] 1 0]

# whole chain on a known cell: fc, |Z_A|, S21, NF and kick against hand values
#
# The cell's node A is a parallel RLC of 1 kohm, 5 nH and 3.5 pF fed by
# 10 mS from RFIN, and RFOUT follows node A through 50 ohm. By hand:
# fc = 1/(2 pi sqrt(LC)) = 1.2031 GHz and |Z_A| = 1 kohm there. S21 =
# gm R / 2 = 5 (13.98 dB). F = 1 + T/T0 (RFIN's own 50 ohm) + 4 (T/T0) /
# (gm^2 Rs R) (the 1 kohm) + T / (25 T0) (the output 50 ohm) = 2.904 at
# 27 C, 4.63 dB. Q = R / (2 pi fc L) = 26.46, so the ringing 30 ns on is
# exp(-pi fc 30 ns / Q) = 0.0138 of its start, counted from the end of the
# 1 ns kick.
set header [file join $work header.spice]
set out [open $header w]
puts $out [spice::corner_header tt nom nom]
close $out
set known [dict create name tt vdd 1.8 temp 27 header $header netlist [file normalize $cases/fake_bandamp.spice]]
puts "running the known cell through the rf testbench"
flush stdout
set evaluated [rfbench::evaluate $known $work 16 1]
test rfbench_known_fc { near [dict get $evaluated fc 01] 1.2031e9 0.003 }
test rfbench_known_za { near [dict get $evaluated za 10] 1000 0.01 }
set sp [rfbench::sparameters $known $work 16 1]
test rfbench_known_sp_s21 { near [dict get $sp 00 s21] 13.979 0.004 }
test rfbench_known_sp_fc { near [dict get $sp 11 fc] 1.2031e9 0.003 }
# the 100 pF coupling capacitor in series with RFIN's 50 ohm is all of S11
test rfbench_known_sp_s11 {
    set x [expr {1.0 / (2 * 3.141592653589793 * [dict get $sp 00 fc] * 100e-12)}]
    expr {abs([dict get $sp 00 s11] - 20 * log10($x / hypot(100, $x))) < 0.05}
}
set centres [dict create 00 [dict get $sp 00 fc] 01 [dict get $sp 01 fc] 10 [dict get $sp 10 fc] 11 [dict get $sp 11 fc]]
set at [rfbench::at_centres $known $work 16 1 $centres]
test rfbench_known_nodes_s21 { near [dict get $at 01 s21] [dict get $sp 01 s21] 0.002 }
test rfbench_known_nf { near [dict get $at 10 nf] 4.631 0.01 }
# the unit buffer behind 50 ohm into the 50 ohm load halves node A
test rfbench_known_follower { expr {abs([dict get $at 00 follower] - 20 * log10(0.5)) < 0.01} }
test rfbench_known_share_rp { near [dict get $at 10 shares r.xdut.xamp.rp] [expr {4 * 300.15 / 290 / 5.0}] 0.02 }
# the known cell draws 1.8 V over 1.8 kohm from VDD, to the six digits that
# ngspice echoes
test rfbench_known_supply { near [dict get $at 00 idd] 1e-3 1e-5 }
set kicks [rfbench::kicks $known $work 16 1 nodes]
test rfbench_known_kick { near [dict get $kicks 00] 0.01376 0.05 }
test rfbench_known_gamma { expr {[rfbench::gamma $sp] < 0} }

# a missing or garbled ngspice output fails
test_error rfbench_broken_cell {
    set broken [dict replace $known netlist [file normalize $cases/no_such_cell.spice]]
    rfbench::evaluate $broken $work/broken 16 1
} "*"
test_error rfbench_garbled_table {
    set path [write_table $work/garbled.txt "frequency v(p2) v(p2)\n1e9 3 x\n"]
    rfbench::magnitudes [rf::read_table $path] v(p2) 1.0
} "*"

# servo step response against hand values
proc trace {shape} {
    set times {}
    set values {}
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend times $t
        lappend values [apply $shape $t]
    }
    return [list $times $values]
}
# first order, 0.5 us: no overshoot, 1 % of the step is left after 0.5 ln(100) us
lassign [trace {{t} {expr {$t < 1e-6 ? 1.0 : 1.0 + 0.1 * (1 - exp(-($t - 1e-6) / 0.5e-6))}}}] times values
set response [biasbench::step_response $times $values 1e-6]
test rfbench_step_first_order_overshoot { expr {abs([dict get $response overshoot_pct]) < 0.01} }
test rfbench_step_first_order_settle { near [dict get $response settle_s] [expr {0.5e-6 * log(100)}] 0.01 }
# a 30 % overshoot early, then a smaller bump later: the early one counts
lassign [trace {{t} {expr {$t < 1e-6 ? 1.0 : ($t < 1.2e-6 ? 1.13 : ($t < 3e-6 ? 1.1 : ($t < 3.1e-6 ? 1.105 : 1.1)))}}}] times values
test rfbench_step_overshoot_early { near [dict get [biasbench::step_response $times $values 1e-6] overshoot_pct] 30 0.01 }
# the larger bump late
lassign [trace {{t} {expr {$t < 1e-6 ? 1.0 : ($t < 1.2e-6 ? 1.105 : ($t < 3e-6 ? 1.1 : ($t < 3.1e-6 ? 1.13 : 1.1)))}}}] times values
set response [biasbench::step_response $times $values 1e-6]
test rfbench_step_overshoot_late { near [dict get $response overshoot_pct] 30 0.01 }
test rfbench_step_settle_late { expr {abs([dict get $response settle_s] - 2.09e-6) < 0.02e-6} }
test_error rfbench_step_flat { biasbench::step_response {*}[trace {{t} {expr {1.0}}}] 1e-6 } "*did not move*"
test_error rfbench_step_short { biasbench::step_response {0 1e-6} {1 1.1} 1e-6 } "*too short*"
test_error rfbench_step_garbled {
    lassign [trace {{t} {expr {1.0 + ($t > 1e-6)}}}] times values
    biasbench::step_response $times [lreplace $values 500 500 nan] 1e-6
} "*holds 'nan'*"

# compression run on the linear known cell: the gain equals S21 from .sp
# at every power, so no 1 dB point exists and the run must fail
test_error rfbench_known_compression_none {
    rfbench::compression $known $work 16 1 01 [dict get $sp 01 fc]
} "*never falls 1 dB*"
test rfbench_known_compression_gain {
    # read the gain of the first power from the tables the failed run left
    set amplitude [expr {sqrt(400e-3 * pow(10, -54 / 10.0))}]
    set table [rf::read_table [file join $work p1db_b16_g1_01_-54.txt]]
    set v2 [rf::fundamental [rf::column $table time] [rf::column $table v(p2)] [dict get $sp 01 fc] 20]
    expr {abs(20 * log10(2 * $v2 / $amplitude) - [dict get $sp 01 s21]) < 0.03}
}

# study corners
test rfbench_study_corner {
    set corner [rfbench::study_corner ss_hot $work/study]
    list [dict get $corner vdd] [dict get $corner temp] [file exists [dict get $corner header]] [file tail [dict get $corner netlist]]
} {1.62 85 1 bandamp.spice}
test_error rfbench_study_corner_unknown { rfbench::study_corner nokit $work/study } "*unknown corner 'nokit'*"
