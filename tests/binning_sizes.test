# Finger binning per size
source benches/binning.tcl

set report build/binning/report.txt

# fail a size past the limit with its figure
proc size_within {worst corner bias} {
    if {![binning::within $worst]} {
        error "worst $worst % at $corner $bias is past the $binning::limit % limit"
    }
    return 1
}

# run the bench standalone
file delete -force $report
unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_NETLIST)
puts "running benches/binning.tcl standalone"
flush stdout
set code [catch {exec tclsh benches/binning.tcl 2>@1} output]
puts [join [lrange [split $output \n] end-1 end] \n]
test binning_bench_standalone {
    if {$code} {
        error [lindex [split $output \n] end]
    }
    regexp -line {^worst_pct = [0-9]+\.[0-9]+$} $output
}

# read the per-size report
set entries {}
if {[file exists $report]} {
    set in [open $report]
    foreach line [split [read $in] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend entries $line
    }
    close $in
}
test binning_report_every_size {
    set expected [lmap size [binning::sample_sizes xschem/samples] {binning::size_name $size}]
    expr {[lmap entry $entries {lindex $entry 0}] eq $expected}
}

# one test per size
foreach entry $entries {
    lassign $entry name model width length fingers worst corner bias
    test binning_$name [list size_within $worst $corner $bias]
}
