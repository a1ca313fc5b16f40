# Wiring capacitance per net
namespace eval wiring {}

# sum of each net's Cw capacitors in an extracted netlist, in fF
proc wiring::net_caps {path cell} {
    if {![file isfile $path]} {
        error "wiring: extracted netlist $path not found"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp -line "^\\.subckt\\s+$cell\\s" $text]} {
        error "wiring: $path holds no subcircuit $cell"
    }
    set caps [dict create]
    foreach line [split $text \n] {
        if {![string match -nocase Cw* $line]} continue
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "wiring: garbled capacitor line in $path: $line"
        }
        lassign $line name a b value
        foreach net [list $a $b] {
            if {![dict exists $caps $net]} { dict set caps $net 0.0 }
            dict set caps $net [expr {[dict get $caps $net] + $value * 1e15}]
        }
    }
    return $caps
}

# the estimate that a sample cell script names, evaluated without Magic
proc wiring::sample_estimate {root cell} {
    set script [file join $root layout cells $cell.tcl]
    if {![file isfile $script]} {
        error "wiring: no cell script for $cell"
    }
    set child [interp create]
    foreach primitive [lsort [glob [file join $root layout primitives *.tcl]]] {
        $child eval [list source $primitive]
    }
    $child eval [list source $script]
    if {![$child eval {info exists estimate}]} {
        interp delete $child
        error "wiring: $cell.tcl sets no estimate"
    }
    set failed [catch {$child eval {{*}$estimate}} result]
    interp delete $child
    if {$failed} {
        error "wiring: estimate of $cell failed: $result"
    }
    return $result
}

# rows of net, estimate, extracted and error for every net of the estimate
proc wiring::compare {estimate extracted} {
    if {[dict size $estimate] == 0} {
        error "wiring: the estimate names no net"
    }
    set rows {}
    dict for {net value} $estimate {
        if {![dict exists $extracted $net]} {
            error "wiring: net $net is not in the extracted netlist"
        }
        set measured [dict get $extracted $net]
        if {$measured <= 0} {
            error "wiring: extracted net $net has no capacitance"
        }
        lappend rows [list $net $value $measured [expr {100.0 * ($value - $measured) / $measured}]]
    }
    return $rows
}
