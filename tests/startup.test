# Start-up bench tests
source benches/startup.tcl

set cases tests/cases/startup

# run the post script on one case folder
proc post {name} {
    global env cases
    set env(SIGNOFF_DIR) [file join $cases $name]
    exec tclsh benches/startup.tcl
}

proc settle_us {output} {
    if {![regexp -line {^settle_us = (\S+)$} $output -> value]} {
        error "no settle_us line in: $output"
    }
    return $value
}

# settling against the live current
test startup_settled_before_ramp_end { settle_us [post settled] } 0.000
test startup_just_under_ten { settle_us [post under] } 9.900
test startup_just_over_ten { settle_us [post over] } 10.100
test startup_worst_first { settle_us [post worst_first] } 5.900
test startup_worst_last { settle_us [post worst_last] } 5.900
test startup_never_settles {
    set output [post never]
    list [settle_us $output] [regexp -line {^startup: ibs did not settle within the 100.0 us after the ramp$} $output]
} {100.000 1}

# ip1 is 38.0 uA at 103 us and 40.2 uA at 104 us against 40 uA live, so it
# crosses the lower edge of 39.6 uA at 103 + 1.6 / 2.2 us, 3.727 us after the ramp
test startup_hand_calculation {
    set hand [expr {103.0 + (38.0 - 39.6) / (38.0 - 40.2) - 100.0}]
    list [settle_us [post hand]] [format %.3f $hand]
} {3.727 3.727}

# a zero-current live state fails although its waveforms sit on it
test startup_dead_live_state {
    set output [post dead]
    list [settle_us $output] [llength [regexp -all -line -inline {is below half of its design .* not running$} $output]]
} {100.000 6}
test startup_running_at_half {
    list [startup::running icg 28.9e-6] [startup::running icg 29.1e-6] [startup::running isf -20e-6]
} {0 1 0}

# settling proc
test startup_settle_upper_edge {
    format %.4f [expr {1e6 * [startup::settle {100e-6 101e-6 102e-6} {1.05 0.995 1.0} 1.0]}]
} [format %.4f [expr {1.0 * (1.05 - 1.01) / (1.05 - 0.995)}]]
test startup_settle_last_sample_outside { startup::settle {100e-6 150e-6 200e-6} {1.0 1.0 1.02} 1.0 } {}
test_error startup_settle_unpaired { startup::settle {100e-6 200e-6} {1.0} 1.0 } "*lengths differ*"

# missing and garbled files
test_error startup_missing_waveforms { post missing } "*startup.txt not found*"
test_error startup_missing_folder { post absent } "*live.txt not found*"
test_error startup_garbled_line { post garbled } "*row 3 of *startup.txt*not a number*"
test_error startup_short_run { post short } "*too soon after the ramp*"
test_error startup_no_folder_set {
    unset -nocomplain env(SIGNOFF_DIR)
    exec tclsh benches/startup.tcl
} "*SIGNOFF_DIR is not set*"
