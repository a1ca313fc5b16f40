# Trim routine
source [file join [file dirname [info script]] .. benches rf bench.tcl]

set usage "usage: tclsh trim/run.tcl CORNER | tclsh trim/run.tcl --report CORNER ..."
if {[llength $argv] < 1} {
    error $usage
}
set results [file join $rfbench::root build trim]

# write the committed report from the saved results, in the order given
if {[lindex $argv 0] eq "--report"} {
    set report [file join $rfbench::root trim codes.md]
    file delete -force $report
    foreach name [lrange $argv 1 end] {
        set path [file join $results $name.result]
        if {![file exists $path]} {
            error "trim: no result for $name in $path"
        }
        set in [open $path]
        set result [read $in]
        close $in
        trim::write_report $report $name $result trim/run.tcl
        puts "trim: $name added to $report"
    }
    exit 0
}

# search the codes at one corner
set name [lindex $argv 0]
set work [file join $results $name]
set corner [rfbench::study_corner $name $work]
set result [trim::search [list rfbench::evaluate $corner $work] [list rfbench::safe $corner $work]]
puts [trim::format_figures $result]
if {[dict get $result out_of_range]} {
    puts "trim: bias code [dict get $result bias] is out of range at $name"
}

# save the result for the report
set out [open [file join $results $name.result] w]
puts $out $result
close $out
