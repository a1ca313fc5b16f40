# Trim search tests
source trim/search.tcl
set work build/test/trim
file mkdir $work

# fake amplifier whose fc rises as a power of the bias ratio
proc model {args} {
    set setup [dict create r0 1.2 power {00 0.4 01 0.4 10 0.4} skew {00 1 01 1 10 1} shift {1 1 1 1} \
        za {0 {00 500 01 700 10 520} 1 {00 800 01 1000 10 850} 2 {00 1100 01 1400 10 1200} 3 {00 1300 01 1700 10 1450}}]
    foreach {key value} $args {
        dict set setup $key $value
    }
    return $setup
}

proc fake_fc {setup bias gain} {
    set ratio [trim::ratio $bias]
    set fc [dict create]
    dict for {band target} [trim::targets] {
        dict set fc $band [expr {$target * pow($ratio / [dict get $setup r0], [dict get $setup power $band])
            * [dict get $setup skew $band] * [lindex [dict get $setup shift] $gain]}]
    }
    return $fc
}

# count every .ac run the search asks for
proc fake {setup bias gain} {
    global calls
    lappend calls [list $bias $gain]
    return [dict create fc [fake_fc $setup $bias $gain] za [dict get $setup za $gain]]
}

# mark listed gain codes, or gain and bias pairs, unsafe
proc judge {unsafe gain bias} {
    global checks
    lappend checks [list $gain $bias]
    expr {$gain ni $unsafe && [list $gain $bias] ni $unsafe}
}

proc run {setup args} {
    global calls checks
    set calls {}
    set checks {}
    trim::search [list fake $setup] [list judge [dict get [dict merge {unsafe {}} $setup] unsafe]] {*}$args
}

# least worst error over every code, by brute force
proc brute {setup gain} {
    set best ""
    for {set code 0} {$code <= 31} {incr code} {
        set error [expr {abs([lindex [trim::worst [fake_fc $setup $code $gain]] 1])}]
        if {$best eq "" || $error < $least} {
            set best $code
            set least $error
        }
    }
    return $best
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# every pair at most once, in the order the history gives
proc single {result} {
    global calls checks
    expr {$calls eq [dict get $result history] && [llength [lsort -unique $calls]] == [llength $calls]
        && [llength [lsort -unique $checks]] == [llength $checks] && [dict get $result runs] == [llength $calls]}
}

# ratio table
# segmented table, by hand from the fingers: 12, 19, 30 and 47 fingers in the
# first stage, and base legs of 22, 19, 17 and 16 fingers against one-finger
# least bits in the second
test trim_ratio_ends { list [near [trim::ratio 0] 0.653 1e-12] [near [trim::ratio 31] [expr {0.653 * 47 * 23 / (12.0 * 22)}] 1e-12] [llength [trim::ratios]] } {1 1 32}
test trim_ratio_segments {
    list [near [trim::ratio 8] [expr {0.653 * 19 * 19 / (12.0 * 22)}] 1e-12] \
        [near [trim::ratio 9] [expr {0.653 * 19 * 20 / (12.0 * 22)}] 1e-12] \
        [near [trim::ratio 15] [expr {0.653 * 19 * 26 / (12.0 * 22)}] 1e-12] \
        [near [trim::ratio 16] [expr {0.653 * 30 * 17 / (12.0 * 22)}] 1e-12]
} {1 1 1 1}
# the largest step of each segment is its first least bit: 1/22, 1/19, 1/17 and 1/16
test trim_ratio_steps_by_segment {
    set table [trim::ratios]
    set worst {0 0 0 0}
    set rising 1
    for {set code 0} {$code < 31} {incr code} {
        set step [expr {[lindex $table [expr {$code + 1}]] / [lindex $table $code] - 1}]
        set segment [expr {$code >> 3}]
        lset worst $segment [expr {max([lindex $worst $segment], $step)}]
        set rising [expr {$rising && $step > 0}]
    }
    list $rising {*}[lmap value $worst base {22 19 17 16} {expr {abs($value - 1.0 / $base) < 1e-12}}]
} {1 1 1 1 1}
test trim_nearest_code { list [trim::nearest_code [expr {log([trim::ratio 13])}]] [trim::nearest_code -5] [trim::nearest_code 5] } {13 0 31}
test trim_ratio_leading_zero { near [trim::ratio 08] [trim::ratio 8] 0 }
test_error trim_ratio_past_top { trim::ratio 32 } "*bias code '32'*0 to 31*"
test_error trim_ratio_garbled { trim::ratio 1.5 } "*bias code '1.5'*"
test trim_targets_window { list [trim::targets] [trim::window] } {{00 0.9e9 01 1.5e9 10 1.8e9} {375 1500}}

# errors, worst band and margin
test trim_worst_band_00 {
    lassign [trim::worst {00 0.864e9 01 1.5e9 10 1.854e9}] band error
    list $band [format %.4f $error]
} {00 -0.0400}
test trim_worst_band_10 {
    lassign [trim::worst {00 0.873e9 01 1.5e9 10 1.872e9}] band error
    list $band [format %.4f $error]
} {10 0.0400}
test_error trim_worst_missing_band { trim::worst {00 0.9e9 10 1.8e9} } "*no fc for band 01*"
test_error trim_errors_garbled { trim::errors {00 0.9e9 01 1.5x9 10 1.8e9} } "*band 01 is '1.5x9', not a positive number*"
test trim_margin_least_first { format %.4f [trim::margin {00 400 01 1000 10 700}] } 0.0667
test trim_margin_least_last { format %.4f [trim::margin {00 700 01 1000 10 400}] } 0.0667
test trim_margin_just_past { list [expr {[trim::margin {00 374 01 800 10 800}] < 0}] [expr {[trim::margin {00 800 01 1501 10 800}] < 0}] } {1 1}
test trim_margin_just_inside { list [expr {[trim::margin {00 376 01 800 10 800}] > 0}] [expr {[trim::margin {00 800 01 1499 10 800}] > 0}] } {1 1}
test_error trim_margin_garbled { trim::margin {00 800 01 -5 10 800} } "*|Z_A| of band 01 is '-5'*"

# search finds the brute-force code
test trim_search_brute_force {
    set setup [model r0 1.37 power {00 0.3 01 0.45 10 0.38} skew {00 0.98 01 1.02 10 1.01}]
    set result [run $setup]
    list [dict get $result bias] [dict get $result gain] [single $result]
} [list [brute [model r0 1.37 power {00 0.3 01 0.45 10 0.38} skew {00 0.98 01 1.02 10 1.01}] 1] 1 1]

# fc limit of 5 %: 5.01 % just past, 4.99 % just inside
test trim_search_just_past_five {
    set setup [model r0 [trim::ratio 12] skew {00 0.951 01 1 10 1.0501}]
    set result [run $setup]
    lassign [dict get $result worst] band error
    list [dict get $result bias] [brute $setup 1] $band [format %.4f $error] [trim::within $result 0.05]
} {12 12 10 0.0501 0}
test trim_search_just_inside_five {
    set result [run [model r0 [trim::ratio 12] skew {00 0.951 01 1 10 1.0499}]]
    lassign [dict get $result worst] band error
    list [dict get $result bias] $band [format %.4f $error] [trim::within $result 0.05]
} {12 10 0.0499 1}
test trim_search_worst_band_00 {
    set result [run [model r0 [trim::ratio 12] skew {00 0.9499 01 1 10 1.049}]]
    lassign [dict get $result worst] band error
    list [dict get $result bias] $band [format %.4f $error] [trim::within $result 0.05]
} {12 00 -0.0501 0}
test_error trim_within_garbled { trim::within {worst {10 0.01}} 5% } "*limit '5%'*"

# gain code by margin, never an unsafe one
test trim_search_margin_first {
    set result [run [model za {0 {00 900 01 800 10 850} 1 {00 500 01 700 10 600} 2 {00 450 01 1300 10 800} 3 {00 400 01 1400 10 900}}]]
    dict get $result gain
} 0
test trim_search_margin_last {
    set result [run [model za {0 {00 400 01 1400 10 900} 1 {00 500 01 700 10 600} 2 {00 450 01 1300 10 800} 3 {00 900 01 800 10 850}}]]
    dict get $result gain
} 3
test trim_search_unsafe_best_margin {
    set result [run [model unsafe {1}]]
    list [dict get $result gain] [dict get $result unsafe] [single $result]
} {0 1 1}
test_error trim_search_all_unsafe { run [model unsafe {0 1 2 3}] } "trim: no gain code is safe at bias code *"

# a gain code that moves fc gets its own bias code
set wide_zero {0 {00 800 01 1000 10 850} 1 {00 500 01 700 10 520} 2 {00 1100 01 1400 10 1200} 3 {00 1300 01 1700 10 1450}}
test trim_search_gain_moves_fc {
    set setup [model r0 1.2 shift {0.97 1 1 1} za $wide_zero]
    set result [run $setup]
    list [expr {[brute $setup 0] != [brute $setup 1]}] [dict get $result gain] \
        [expr {[dict get $result bias] == [brute $setup 0]}] [expr {[list 0 [dict get $result bias]] in $checks}] [single $result]
} {1 0 1 1 1}
test trim_search_unsafe_after_move {
    set setup [model r0 1.2 shift {0.97 1 1 1} za $wide_zero]
    dict set setup unsafe [list [list 0 [brute $setup 0]]]
    set result [run $setup]
    list [dict get $result gain] [dict get $result unsafe] [expr {[dict get $result bias] == [brute $setup 1]}]
} {1 0 1}

# bias codes at the ends of the range
test trim_search_top_code { set result [run [model r0 3.0]]; list [dict get $result bias] [dict get $result out_of_range] } {31 1}
test trim_search_below_top { set result [run [model r0 [trim::ratio 30]]]; list [dict get $result bias] [dict get $result out_of_range] } {30 0}
test trim_search_bottom_code { set result [run [model r0 0.6]]; list [dict get $result bias] [dict get $result out_of_range] } {0 1}
test trim_search_above_bottom { set result [run [model r0 [trim::ratio 1]]]; list [dict get $result bias] [dict get $result out_of_range] } {1 0}

# run count over a spread of models, from every start
test trim_search_spread {
    set most 0
    set wrong {}
    set count 0
    foreach r0 {0.72 0.85 1.0 1.15 1.3 1.55 1.8 2.05 2.18} {
        foreach power {{00 0.25 01 0.25 10 0.25} {00 0.5 01 0.5 10 0.5} {00 0.25 01 0.5 10 0.4} {00 0.5 01 0.3 10 0.25}} {
            foreach shift {{1 1 1 1} {0.97 1 1.03 1} {1.03 1.02 0.97 0.99} {1 0.97 1.03 0.98}} {
                foreach start {0 16 31} {
                    set setup [model r0 $r0 power $power shift $shift skew {00 1.01 01 0.99 10 1.02}]
                    set result [run $setup -start $start]
                    incr count
                    set most [expr {max($most, [dict get $result runs])}]
                    if {[dict get $result bias] != [brute $setup [dict get $result gain]] || ![single $result]} {
                        lappend wrong [list $r0 $power $shift $start]
                    }
                }
            }
        }
    }
    puts "     $count models, at most $most .ac runs"
    list [expr {$most <= 12}] $wrong
} {1 {}}

# fc that hardly moves near balance needs more runs than the budget allows
proc flat {setup bias gain} {
    global calls
    lappend calls [list $bias $gain]
    set fc [dict create]
    dict for {band target} [trim::targets] {
        dict set fc $band [expr {$target * exp(pow(($bias - [dict get $setup centre]) / 31.0, 3)) * [dict get $setup skew $band]}]
    }
    return [dict create fc $fc za [dict get $setup za $gain]]
}
test trim_search_twelve_runs {
    set calls {}
    set result [trim::search [list flat [model centre 1 skew {00 1 01 1.01 10 0.99}]] [list judge {}]]
    list [dict get $result runs] [dict get $result bias]
} {12 1}
test_error trim_search_past_twelve_runs {
    trim::search [list flat [model centre 5 skew {00 1 01 1.01 10 0.99}]] [list judge {}]
} "trim: search needs more than 12 .ac runs"

# missing or garbled .ac and safety answers
proc falling {bias gain} {
    set fc [dict create]
    dict for {band target} [trim::targets] {
        dict set fc $band [expr {$target * (1 + 0.2 * sin($bias))}]
    }
    return [dict create fc $fc za {00 800 01 800 10 800}]
}
proc broken {answer bias gain} { return $answer }
proc crashed {bias gain} { error "spice: no output from run bandamp_ac" }
test_error trim_search_evaluator_error { trim::search crashed [list judge {}] } "spice: no output from run bandamp_ac"
test_error trim_search_missing_band { trim::search [list broken {fc {00 0.9e9 10 1.8e9} za {00 800 01 800 10 800}}] [list judge {}] } "*no fc at bias code 16, gain code 1 for band 01*"
test_error trim_search_garbled_fc { trim::search [list broken {fc {00 0.9e9 01 nan? 10 1.8e9} za {00 800 01 800 10 800}}] [list judge {}] } "*band 01 is 'nan?', not a positive number*"
test_error trim_search_missing_za { trim::search [list broken {fc {00 0.9e9 01 1.5e9 10 1.8e9}}] [list judge {}] } "*returned no za*"
test_error trim_search_garbled_answer { trim::search [list broken {fc}] [list judge {}] } "*returned 'fc', not fc and za*"
test_error trim_search_falling_fc { trim::search falling [list judge {}] } "*fc of band 00 falls from*"
test_error trim_search_garbled_safety { trim::search [list fake [model]] [list broken maybe] } "*safety check of gain code 0 at bias code * returned 'maybe', not 0 or 1*"
test_error trim_search_gain_option { run [model] -gain 4 } "*gain code '4'*0 to 3*"
test_error trim_search_unknown_option { run [model] -limit 20 } "*unknown option '-limit'*"

# report and figures
test trim_report_rows {
    set path $work/report.md
    file delete $path
    trim::write_report $path tt [run [model]]
    trim::write_report $path ss_hot [run [model r0 3.0 unsafe {2 3}]]
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    list [lindex $lines 0] [llength [lsearch -all $lines "| tt | *| none | * | no |"]] \
        [llength [lsearch -all $lines "| ss_hot | 31 | 2.674 | * | 2, 3 | * | yes |"]]
} {{<!-- generated by trim/search.tcl via the rf bench, do not edit -->} 1 1}
test_error trim_report_foreign_file {
    set path $work/foreign.md
    set out [open $path w]
    puts $out "# Notes"
    close $out
    trim::write_report $path tt [run [model]]
} "*is not a trim report*"
test trim_figures {
    trim::format_figures [run [model r0 3.0]]
} [join [list "trim_code = 31" "gain_code = 1" "trim_runs = [dict get [run [model r0 3.0]] runs]" "trim_out_of_range = 1"] \n]

# a report from the trim routine names it in its first line
test trim_report_generator {
    set path $work/routine.md
    file delete $path
    trim::write_report $path tt [run [model]] trim/run.tcl
    set in [open $path]
    set line [gets $in]
    close $in
    set line
} {<!-- generated by trim/run.tcl, do not edit -->}
test_error trim_report_other_generator {
    set path $work/routine.md
    trim::write_report $path ss_hot [run [model]]
} "*is not a trim report*"
