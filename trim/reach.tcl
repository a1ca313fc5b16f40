# Trim reach tables
source [file join [file dirname [info script]] search.tcl]

namespace eval reach {
    variable bands {00 01 10 11}
}

# rows of gain code, bias code and fc per band (GHz), every pair exactly once
proc reach::read_table {path} {
    variable bands
    if {![file exists $path]} {
        error "reach: no table $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set rows [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 + [llength $bands]} {
            error "reach: $path line $number has [llength $fields] fields: '$line'"
        }
        lassign $fields gain bias
        set gain [trim::whole $gain 3 "gain code"]
        set bias [trim::whole $bias $trim::top "bias code"]
        set fc [dict create]
        foreach band $bands value [lrange $fields 2 end] {
            if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
                error "reach: $path line $number has fc '$value' for band $band"
            }
            dict set fc $band [expr {$value * 1e9}]
        }
        if {[dict exists $rows [list $gain $bias]]} {
            error "reach: $path line $number repeats gain code $gain, bias code $bias"
        }
        dict set rows [list $gain $bias] $fc
    }
    if {[dict size $rows] != 4 * ($trim::top + 1)} {
        error "reach: $path holds [dict size $rows] pairs of codes, not [expr {4 * ($trim::top + 1)}]"
    }
    return $rows
}

# bias code, gain code, error and band of the least worst |fc error| over the
# binding bands, among bias codes from lowest to highest, lowest codes first
# on a tie
proc reach::best_pair {rows {lowest 0} {highest 31}} {
    set best ""
    foreach key [lsort -index 1 -integer [lsort -index 0 -integer [dict keys $rows]]] {
        lassign $key gain bias
        if {$bias < $lowest || $bias > $highest} {
            continue
        }
        lassign [trim::worst [dict get $rows $key]] band error
        if {$best eq "" || abs($error) < abs([lindex $best 2])} {
            set best [list $bias $gain $error $band]
        }
    }
    return $best
}

# largest rise of fc from one bias code to the next, over bands and gain codes
proc reach::largest_step {rows {bands {00 01 10}}} {
    set worst [list 0 "" "" ""]
    foreach key [dict keys $rows] {
        lassign $key gain bias
        if {$bias == $trim::top} {
            continue
        }
        set next [dict get $rows [list $gain [expr {$bias + 1}]]]
        foreach band $bands {
            set step [expr {[dict get $next $band] / [dict get $rows $key $band] - 1}]
            if {abs($step) > abs([lindex $worst 0])} {
                set worst [list $step $gain $bias $band]
            }
        }
    }
    return $worst
}

# worst error at both ends of the range at one gain code
proc reach::span {rows gain} {
    set low [trim::worst [dict get $rows [list $gain 0]]]
    set high [trim::worst [dict get $rows [list $gain $trim::top]]]
    return [list [lindex $low 1] [lindex $high 1]]
}
