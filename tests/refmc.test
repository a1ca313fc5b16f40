# Reference Monte Carlo tests
source benches/refmc.tcl
set cases tests/cases/refmc
set work [file normalize build/test/refmc]
file delete -force $work
file mkdir $work

# run the post script on one output file at one corner
proc post {corner args} {
    global env
    set env(SIGNOFF_CORNER) $corner
    exec tclsh benches/refmc.tcl {*}$args
}

# current in amperes between two codes, a fraction above their geometric mean
proc between {i3r low fraction} {
    expr {sqrt([lindex $i3r $low] * [lindex $i3r $low+1]) * (1.0 + $fraction)}
}

set nominal [dict get [refmc::read_output $cases/nominal.txt] i3r]
set middle [lindex $nominal 15]

# read the deck's output
test refmc_read_codes { llength $nominal } 32
test refmc_read_ends { list [lindex $nominal 0] [lindex $nominal end] } {1.15234E-05 4.43558E-05}
test refmc_read_legs { dict get [refmc::read_output $cases/nominal.txt] legs ip1 } 4.04165E-05
test_error refmc_read_missing { refmc::read_output $cases/absent.txt } "*no output file*"
test_error refmc_read_garbled { refmc::read_output $cases/garbled.txt } "*line 18 * garbled*"
test_error refmc_read_falling { refmc::read_output $cases/falling.txt } "*does not rise from code 0 to 1*"
test_error refmc_read_dip { refmc::read_output $cases/dip.txt } "*does not rise from code 7 to 8*"
test_error refmc_read_short { refmc::read_output $cases/short.txt } "*31 I3R codes*code 31 is missing*"
test_error refmc_read_repeated { refmc::read_output $cases/repeated.txt } "*code 16 appears twice*"
test_error refmc_read_negative { refmc::read_output $cases/negative.txt } "*ip1 * not a positive current*"

# nearest code by hand: 38 uA lies between the geometric means of codes 26
# and 27 (36.697 uA) and of codes 27 and 28 (38.372 uA), so code 27 is the
# nearest in log (ln(38/37.669) = 0.0088 against ln(39.089/38) = 0.0282)
test refmc_nearest_by_hand { rf::nearest_log $nominal 38e-6 } 27
test refmc_nearest_exact { rf::nearest_log $nominal [lindex $nominal 19] } 19
test refmc_nearest_below_table { rf::nearest_log $nominal 1e-6 } 0
test refmc_nearest_above_table { rf::nearest_log $nominal 1e-3 } 31

# needed code at the ends of the range
test refmc_low_just_inside {
    refmc::in_range $nominal [dict create ff_cold [between $nominal 0 1e-3] ss_hot $middle]
} {1 {ff_cold 1 ss_hot 15}}
test refmc_low_just_outside {
    refmc::in_range $nominal [dict create ff_cold [between $nominal 0 -1e-3] ss_hot $middle]
} {0 {ff_cold 0 ss_hot 15}}
test refmc_high_just_inside {
    refmc::in_range $nominal [dict create ss_hot [between $nominal 30 -1e-3] ff_cold $middle]
} {1 {ss_hot 30 ff_cold 15}}
test refmc_high_just_outside {
    refmc::in_range $nominal [dict create ss_hot [between $nominal 30 1e-3] ff_cold $middle]
} {0 {ss_hot 31 ff_cold 15}}

# both extremes, with the smaller margin on either side and in either order
test refmc_margins_low_smaller {
    refmc::in_range $nominal [dict create ss_hot [lindex $nominal 26] ff_cold [lindex $nominal 1]]
} {1 {ss_hot 26 ff_cold 1}}
test refmc_margins_high_smaller {
    refmc::in_range $nominal [dict create ff_cold [lindex $nominal 5] ss_hot [lindex $nominal 30]]
} {1 {ff_cold 5 ss_hot 30}}
test refmc_margins_high_out {
    refmc::in_range $nominal [dict create ss_hot 60e-6 ff_cold [lindex $nominal 4]]
} {0 {ss_hot 31 ff_cold 4}}
test refmc_margins_low_out {
    refmc::in_range $nominal [dict create ff_cold 9e-6 ss_hot [lindex $nominal 24]]
} {0 {ff_cold 0 ss_hot 24}}

# trim table
test refmc_inputs_placeholders { lindex [refmc::inputs $refmc::trim] 0 } tt
test refmc_inputs_amperes { refmc::inputs {tt - 11 ss_hot 38 - ff_cold 12 -} } {tt 11 {ss_hot 3.8e-5 ff_cold 1.2e-5}}
test_error refmc_inputs_no_typical { refmc::inputs {ss_hot 38 - ff_cold 12 -} } "*no typical code*"
test_error refmc_inputs_no_extreme { refmc::inputs {tt - 11} } "*no extreme corner*"
test_error refmc_inputs_code_past_top { refmc::inputs {tt - 32 ss_hot 38 -} } "*needs a code from 0 to 31*"
test_error refmc_inputs_zero_current { refmc::inputs {tt - 11 ss_hot 0 -} } "*needs a code from 0 to 31 or a positive current*"
test_error refmc_inputs_ragged { refmc::inputs {tt - 11 ss_hot 38} } "*rows of corner*"

# post script as signoff runs it, from the run folder
file mkdir $work/run
file copy -force $cases/nominal.txt $work/run/refmc.txt
set env(SIGNOFF_DIR) $work/run
set code [lindex [refmc::inputs $refmc::trim] 1]
set printed [post tt]
test refmc_post_iref {
    regexp -line {^iref_ua = (\S+)$} $printed -> value
    expr {abs($value - 1e6 * [lindex $nominal $code]) < 1e-3}
}
test refmc_post_in_range { regexp -line {^in_range = [01]$} $printed }
test refmc_post_codes { llength [regexp -all -line -inline {^code_\w+ = \d+$} $printed] } 2
test refmc_post_other_corner {
    set printed [post ss_hot $cases/nominal.txt]
    list [regexp -line {^iref_ua = } $printed] [regexp -line {^in_range = } $printed]
} {1 0}

# post script failures
test_error refmc_post_missing { post tt $cases/absent.txt } "*FAILED: no output file*"
test_error refmc_post_garbled { post tt $cases/garbled.txt } "*FAILED: line 18 * garbled*"
test_error refmc_post_falling { post tt $cases/falling.txt } "*FAILED: I3R does not rise*"
test_error refmc_post_short { post tt $cases/short.txt } "*FAILED: * not the 32 codes*"
test_error refmc_post_negative { post tt $cases/negative.txt } "*FAILED: * not a positive current*"
test_error refmc_post_no_corner {
    unset -nocomplain env(SIGNOFF_CORNER)
    exec tclsh benches/refmc.tcl $cases/nominal.txt
} "*FAILED: SIGNOFF_CORNER is not set*"
test_error refmc_post_empty_folder {
    file mkdir $work/empty
    set env(SIGNOFF_DIR) $work/empty
    post tt
} "*FAILED: no output file*"
