# Guard ring check tests
set work build/test/guardring
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# run the check, return its exit code and output
proc guardring {args} {
    global python
    if {[catch {exec $python checks/guardring.py {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "guardring did not run: $output"
        }
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# exit code and whether the output matches every pattern
proc outcome {name args} {
    global work
    lassign [guardring [file join $work $name.gds] $name] code output
    foreach pattern $args {
        if {![regexp -line -- $pattern $output]} {
            return [list $code "no line matches '$pattern' in: $output"]
        }
    }
    return [list $code 1]
}

# make the cases
puts "making guard ring cases in $work"
flush stdout
file delete -force $work
test guardring_make_cases {
    exec $python tests/cases/guardring/make_cases.py $work
    llength [glob -directory $work *.gds]
} 16

# closed rings
test guardring_ptap_pass {
    outcome ptap_pass {^PASS ptap_pass/case_nfet_pair nfet .*: closed p-tap ring$} \
        {^guardring: ptap_pass: 1 checked, 0 failed$}
} {0 1}
test guardring_ntap_pass {
    outcome ntap_pass {^PASS ntap_pass/case_pfet_mirror pfet .*: closed n-tap ring$}
} {0 1}
test guardring_ptap_touch {
    outcome ptap_touch {^PASS .*: closed p-tap ring$}
} {0 1}
test guardring_nested_pass {
    outcome nested_pass {^PASS nested_pass/case_block/case_nfet_pair nfet at \(2\.875,} \
        {^PASS nested_pass/case_block/case_nfet_pair nfet at \(4\.875,} \
        {2 checked, 0 failed}
} {0 1}

# broken rings
test guardring_ptap_gap {
    outcome ptap_gap {^FAIL .*: p-tap ring not closed, gap of 5 nm at \(0\.495, 0\.850; 0\.500, 1\.260\)$}
} {1 1}
test guardring_ptap_short {
    outcome ptap_short {^FAIL .*: p-tap ring does not enclose the whole instance$}
} {1 1}
test guardring_ptap_on_pfet {
    outcome ptap_on_pfet {^FAIL .* pfet .*: wrong tap type: p-tap ring around pfet devices$}
} {1 1}
test guardring_ntap_no_well {
    outcome ntap_no_well {^FAIL .*: n-tap ring is not inside an n-well$}
} {1 1}
test guardring_ntap_well_short {
    outcome ntap_well_short {^FAIL .*: n-tap ring is partly outside its n-well$}
} {1 1}
test guardring_ntap_well_apart {
    outcome ntap_well_apart {^FAIL .*: pfets are not in the n-well of the n-tap ring$}
} {1 1}
test guardring_ptap_in_well {
    outcome ptap_in_well {^FAIL .* nfet .*: p-tap ring overlaps an n-well$}
} {1 1}
test guardring_no_devices {
    outcome no_devices {^FAIL no_devices/case_metal_pair - .*: no nfet or pfet diffusion found$}
} {1 1}
test guardring_two_pairs {
    outcome two_pairs {^PASS .* at \(-0\.125, .*: closed p-tap ring$} \
        {^FAIL .* at \(9\.875, .*: no p-tap ring$} \
        {2 checked, 1 failed}
} {1 1}

# inputs the check cannot use
test guardring_no_pair {
    outcome no_pair {^guardring: error: .*no _pair or _mirror instance below no_pair$}
} {2 1}
test guardring_garbled {
    outcome garbled {^guardring: error: .*garbled\.gds: unreadable GDS \(Stream has unknown format}
} {2 1}
test guardring_truncated {
    outcome truncated {^guardring: error: .*truncated\.gds: unreadable GDS \(Unexpected end-of-file}
} {2 1}
test guardring_missing_file {
    lassign [guardring [file join $work absent.gds] absent] code output
    list $code [string match "*absent.gds: no such file*" $output]
} {2 1}
test guardring_missing_top {
    lassign [guardring [file join $work ptap_pass.gds] sample_pair_abba] code output
    list $code [string match "*no cell sample_pair_abba*" $output]
} {2 1}
test guardring_no_arguments {
    lindex [guardring] 0
} 2
