# Own test runner
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build test]
file mkdir $out
set results [file join $out results.txt]
file delete -force $results

# run each test file in its own tclsh
set crashed {}
foreach path [lsort [glob -nocomplain [file join $root tests *.test]]] {
    puts "== [file tail $path]"
    flush stdout
    set script "source [list [file join $root tests harness.tcl]]
cd [list $root]
source [list $path]
harness::write [list $results]"
    if {[catch {exec tclsh << $script >@stdout 2>@stderr} message]} {
        lappend crashed [file tail $path]
        puts "FAIL [file tail $path] crashed: $message"
    }
}

# read the listed misses
set misses [dict create]
set listed [file join $root tests misses]
if {[file exists $listed]} {
    set in [open $listed]
    foreach line [split [read $in] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $in
}

# count, with listed misses apart
set passed 0
set failed [llength $crashed]
set missed 0
set seen [dict create]
if {[file exists $results]} {
    set in [open $results]
    foreach line [split [read $in] \n] {
        if {$line eq ""} continue
        lassign $line name verdict detail
        dict set seen $name $verdict
        if {$verdict eq "PASS"} {
            incr passed
        } elseif {[dict exists $misses $name]} {
            incr missed
        } else {
            incr failed
            puts "failed: $name $detail"
        }
    }
    close $in
}

# a listed miss that no longer fails must leave the list
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        puts "listed miss $name did not run"
        incr failed
    } elseif {[dict get $seen $name] eq "PASS"} {
        puts "listed miss $name passes now: drop it from tests/misses"
        incr failed
    }
}
set summary [open [file join $out summary.txt] w]
puts $summary "$passed $failed $missed"
close $summary
puts "own tests: $passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
