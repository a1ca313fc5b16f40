# ngspice runner tests
source lib/spice.tcl

set cases tests/cases/binning
set work build/test/spice

proc read_case {name} {
    global cases
    set in [open [file join $cases $name]]
    set text [read $in]
    close $in
    return $text
}

# figures
test spice_figures_parse {
    set figures [spice::figures [read_case spice_figures.out]]
    list [spice::figure $figures vout] [spice::figure $figures gain_db] [spice::figure $figures ratio]
} {9.000000e-01 -6.02 0.5}
test_error spice_figures_garbled {
    spice::figures [read_case spice_garbled.out]
} {*gain_db is not a number*}
test_error spice_figures_nan {
    spice::figures "vout = nan"
} {*vout is not a number*}
test_error spice_figures_overflow {
    spice::figures "vout = 1e400"
} {*vout is not a number*}
test_error spice_figure_missing {
    spice::figure [spice::figures [read_case spice_figures.out]] gain
} {*gain missing*}

# failure lines
test_error spice_check_model_abort {
    spice::check [read_case run_abort.out] abort
} {*Pclm = -1 is not positive*}
test_error spice_check_not_positive {
    spice::check [read_case spice_positive.out] positive
} {*is not positive*}
test_error spice_check_modelname {
    spice::check [read_case run_modelname.out] modelname
} {*Error on line*}
test_error spice_check_modelname_alone {
    spice::check "could not find a valid modelname" modelname
} {*could not find a valid modelname*}
test_error spice_check_missing_vector {
    spice::check [read_case spice_vector.out] vector
} {*not available*}
test spice_check_recovered_op {
    string length [spice::check [read_case spice_recovered.out] recovered]
} [string length [read_case spice_recovered.out]]

# real runs
test spice_run_divider {
    set output [spice::run $work divider [read_case spice_divider.sp]]
    expr {abs([spice::figure [spice::figures $output] vout] - 0.9) < 1e-6}
}
test_error spice_run_model_abort {
    spice::run $work abort [read_case spice_abort.sp]
} {*not positive*}
test_error spice_run_no_ngspice {
    set path $env(PATH)
    set env(PATH) [file normalize $work]
    set code [catch {spice::run $work divider [read_case spice_divider.sp]} message]
    set env(PATH) $path
    if {$code} {
        error $message
    }
} {*ngspice failed*}
test_error spice_run_no_kit {
    set kit $env(PDK_ROOT)
    set env(PDK_ROOT) [file normalize [file join $work absent]]
    set code [catch {spice::run $work divider [read_case spice_divider.sp]} message]
    set env(PDK_ROOT) $kit
    if {$code} {
        error $message
    }
} {*kit init*not found*}
