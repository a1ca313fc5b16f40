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
test spice_run_init_one_thread {
    spice::run $work divider [read_case spice_divider.sp]
    set in [open [file join $work .spiceinit]]
    set lines [split [string trim [read $in]] \n]
    close $in
    list [expr {"set ngbehavior=hsa" in $lines}] [expr {"set ng_nomodcheck" in $lines}] [lindex $lines end]
} {1 1 {set num_threads=1}}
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

# composed corner headers
test spice_corner_header_files {
    set header [spice::corner_header ss high high]
    set names {}
    foreach line [split $header \n] {
        if {[regexp {^\.include (.*)$} $line -> path]} {
            lappend names [file tail [file dirname $path]]/[file tail $path]
        }
    }
    lrange $names 0 2
} {continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice continuous/parameters_cap_high.spice}
test spice_corner_header_discrete {
    set header [spice::corner_header ff low low]
    list [regexp {corners/ff\.spice\n} $header] [regexp {rescap/res_low__cap_low__lin\.spice$} $header]
} {1 1}
test_error spice_corner_header_process {
    spice::corner_header xx high high
} {*unknown process corner 'xx'*}
test_error spice_corner_header_res {
    spice::corner_header ss medium high
} {*unknown res corner 'medium'*}
test_error spice_corner_header_mixed {
    spice::corner_header ss nom high
} {*no discrete models for nom R with high C*}

# composed headers against the kit's own sections
#
# The resistor compares only between headers with the same FET corner,
# because res_high_po takes its width bias from the FET corner's poly CD.
proc header_figures {name header} {
    global work
    set deck [string map [list HEADER $header] [read_spice_case header_probe.sp]]
    spice::figures [spice::run $work $name $deck]
}
proc read_spice_case {name} {
    set in [open [file join tests cases spice $name]]
    set text [read $in]
    close $in
    return $text
}
proc same {a b} {
    expr {abs($a - $b) <= 1e-9 * abs($b)}
}
set kit [spice::kit_library]
test spice_corner_header_against_hh {
    set composed [header_figures composed_tt [spice::corner_header tt high high]]
    set section [header_figures section_hh ".lib $kit hh"]
    set verdict {}
    foreach name {inmos ires cmim} {
        lappend verdict [same [spice::figure $composed $name] [spice::figure $section $name]]
    }
    set verdict
} {1 1 1}
test spice_corner_header_ss_high {
    set composed [header_figures composed_ss [spice::corner_header ss high high]]
    set slow [header_figures section_ss ".lib $kit ss"]
    set high [header_figures section_hh ".lib $kit hh"]
    list [same [spice::figure $composed inmos] [spice::figure $slow inmos]] \
        [same [spice::figure $composed cmim] [spice::figure $high cmim]] \
        [expr {[spice::figure $composed cmim] > 1.1 * [spice::figure $slow cmim]}]
} {1 1 1}

# signoff's settings
test_error spice_setting_missing {
    unset -nocomplain env(SIGNOFF_NOTHING)
    spice::setting SIGNOFF_NOTHING
} "*SIGNOFF_NOTHING is not set*"
test_error spice_setting_empty {
    set env(SIGNOFF_NOTHING) ""
    spice::setting SIGNOFF_NOTHING
} "*SIGNOFF_NOTHING is not set*"
test spice_setting_read {
    set env(SIGNOFF_SOMETHING) tt
    spice::setting SIGNOFF_SOMETHING
} tt
