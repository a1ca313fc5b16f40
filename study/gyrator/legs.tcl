# Leg fit
source [file join [file dirname [info script]] bench.tcl]

namespace eval study {
    variable targets {00 0.9e9 01 1.5e9 10 1.8e9}
}

# find the centre of one code at one leg length
proc study::centre {corner sizes code length current} {
    set index [lsearch -exact {00 01 10 11} $code]
    set legs [lreplace [dict get $sizes legs] $index $index $length]
    set row [lindex [run $corner [dict replace $sizes legs $legs] [list $current] [list $code] fit] 0]
    return $row
}

# fit the leg length that puts one code on its target
#
# The step is a secant in log-log space, because fc follows a power of the
# leg length whose exponent falls as the switch takes a larger share.
proc study::fit_leg {corner sizes code target current} {
    set index [lsearch -exact {00 01 10 11} $code]
    set length [lindex [dict get $sizes legs] $index]
    set slope -0.3
    set last {}
    for {set step 0} {$step < 8} {incr step} {
        set row [centre $corner $sizes $code $length $current]
        set fc [dict get $row fpk]
        if {abs($fc / $target - 1) < 0.002} break
        if {$last ne ""} {
            lassign $last previous_length previous_fc
            if {$previous_length != $length && $previous_fc != $fc} {
                set slope [expr {log($fc / $previous_fc) / log($length / $previous_length)}]
                set slope [expr {min(-0.05, max(-1.0, $slope))}]
            }
        }
        set last [list $length $fc]
        set length [expr {$length * exp(log($target / $fc) / $slope)}]
        set length [expr {min(200.0, max(0.5, round($length * 100) / 100.0))}]
    }
    return [list $length $row]
}

# fit every binding leg in two passes, because the off legs load nodes B and C
proc study::fit_legs {corner sizes current} {
    variable targets
    set rows {}
    for {set pass 0} {$pass < 2} {incr pass} {
        set rows {}
        foreach {code target} $targets {
            lassign [fit_leg $corner $sizes $code $target $current] length row
            set index [lsearch -exact {00 01 10 11} $code]
            dict set sizes legs [lreplace [dict get $sizes legs] $index $index $length]
            lappend rows $code $row
        }
    }
    return [list $sizes $rows]
}
