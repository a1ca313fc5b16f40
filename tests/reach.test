# Trim reach tests
source trim/reach.tcl
set work build/test/reach
file mkdir $work

# write a table whose fc rises as a power of the bias ratio
proc table {name args} {
    global work
    set setup [dict merge {r0 1.2 power 0.4 skew {00 1 01 1 10 1 11 1} gains {0 1 2 3} shift {0 1.0 1 1.0 2 1.0 3 1.0}} $args]
    set path [file join $work $name.txt]
    set out [open $path w]
    puts $out "# gain bias fc_00 fc_01 fc_10 fc_11 (GHz)"
    foreach gain [dict get $setup gains] {
        for {set bias 0} {$bias <= 31} {incr bias} {
            set row [list $gain $bias]
            foreach {band target} {00 0.9 01 1.5 10 1.8 11 2.4} {
                lappend row [expr {$target * pow([trim::ratio $bias] / [dict get $setup r0], [dict get $setup power])
                    * [dict get $setup skew $band] * [dict get $setup shift $gain]}]
            }
            puts $out $row
        }
    }
    close $out
    return $path
}

# best pair: balanced fc at the ratio of code 12
test reach_best_pair_centred {
    lassign [reach::best_pair [reach::read_table [table centred r0 [trim::ratio 12]]]] bias gain error
    list $bias $gain [expr {abs($error) < 1e-12}]
} {12 0 1}

# gain codes shift fc by a few tenths of a percent; the least shift wins in both orders
test reach_best_gain_low_first {
    set rows [reach::read_table [table skewed r0 [trim::ratio 12] shift {0 1.003 1 1.004 2 0.998 3 1.005}]]
    lrange [reach::best_pair $rows] 0 1
} {12 2}
test reach_best_gain_high_first {
    set rows [reach::read_table [table skewed2 r0 [trim::ratio 12] shift {0 1.005 1 0.998 2 1.004 3 1.003}]]
    lrange [reach::best_pair $rows] 0 1
} {12 1}

# worst band by hand: 00 sits 4.1 % high and 10 3.9 % low, so 00 decides
test reach_worst_band_by_hand {
    set rows [reach::read_table [table banded r0 [trim::ratio 12] skew {00 1.041 01 1 10 0.961 11 1}]]
    lassign [reach::best_pair $rows] bias gain error band
    list $band [format %.4f $error]
} {00 0.0410}
test reach_worst_band_other_order {
    set rows [reach::read_table [table banded2 r0 [trim::ratio 12] skew {00 0.961 01 1 10 1.041 11 1}]]
    lassign [reach::best_pair $rows] bias gain error band
    list $band [format %.4f $error]
} {10 0.0410}

# balance beyond the top code: the best pair over every code is 31, and 30 in range
test reach_best_pair_in_range {
    set rows [reach::read_table [table top r0 [expr {1.02 * [trim::ratio 31]}]]]
    list [lindex [reach::best_pair $rows] 0] [lindex [reach::best_pair $rows 1 30] 0]
} {31 30}
test reach_best_pair_in_range_bottom {
    set rows [reach::read_table [table bottom r0 [expr {0.98 * [trim::ratio 0]}]]]
    list [lindex [reach::best_pair $rows] 0] [lindex [reach::best_pair $rows 1 30] 0]
} {0 1}

# largest step: power 0.4 of the 1/16 least bit of the top segment, by hand
# (17/16)^0.4 - 1 = 2.455 %
test reach_largest_step_by_hand {
    lassign [reach::largest_step [reach::read_table [table steps power 0.4]]] step
    format %.3f [expr {100 * $step}]
} 2.455
test reach_largest_step_under_two_percent {
    lassign [reach::largest_step [reach::read_table [table small power 0.32]]] step
    expr {$step < 0.02 && $step > 0.0195}
}

# ends of the range
test reach_span_ends {
    lassign [reach::span [reach::read_table [table ends r0 1.0 power 0.5]] 0] low high
    list [format %.4f $low] [format %.4f $high]
} [list [format %.4f [expr {sqrt(0.653) - 1}]] [format %.4f [expr {sqrt([trim::ratio 31]) - 1}]]]

# missing, garbled, short and repeated tables fail
test_error reach_missing_table { reach::read_table $work/none.txt } "*no table*"
test_error reach_garbled_fc { reach::read_table tests/cases/reach/garbled.txt } "*fc '1.2x254' for band 01*"
test_error reach_short_line { reach::read_table tests/cases/reach/short.txt } "*has 5 fields*"
test_error reach_three_gain_codes { reach::read_table [table three gains {0 1 2}] } "*holds 96 pairs of codes, not 128*"
test_error reach_repeated_pair {
    set path [table repeated]
    set out [open $path a]
    puts $out "3 31 1 1 1 1"
    close $out
    reach::read_table $path
} "*repeats gain code 3, bias code 31*"
test_error reach_bad_gain_code {
    set path [table badgain]
    set out [open $path a]
    puts $out "4 0 1 1 1 1"
    close $out
    reach::read_table $path
} "*gain code '4'*"
