# Test harness
namespace eval harness {
    variable file ""
    variable results {}
}

# run body; it passes when it returns the expected value
proc test {name body {expected 1}} {
    set code [catch {uplevel 1 $body} result]
    if {$code == 1} {
        set verdict FAIL
        set detail "error: [lindex [split $result \n] 0]"
    } elseif {$result eq $expected} {
        set verdict PASS
        set detail ""
    } else {
        set verdict FAIL
        set detail "got '$result', expected '$expected'"
    }
    harness::record $name $verdict $detail
}

# run body; it passes when it raises an error matching pattern
proc test_error {name body pattern} {
    set code [catch {uplevel 1 $body} result]
    if {$code == 1 && [string match -nocase $pattern $result]} {
        harness::record $name PASS ""
    } elseif {$code == 1} {
        harness::record $name FAIL "wrong error: $result"
    } else {
        harness::record $name FAIL "no error, returned '$result'"
    }
}

proc harness::record {name verdict detail} {
    variable results
    puts [format "%-4s %s %s" $verdict $name $detail]
    flush stdout
    lappend results $name $verdict $detail
}

# results as name verdict detail triples on one line each
proc harness::write {path} {
    variable results
    set out [open $path a]
    foreach {name verdict detail} $results {
        puts $out [list $name $verdict $detail]
    }
    close $out
}
