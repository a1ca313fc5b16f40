# Selector leg fit of the amplifier at tt
source [file join [file dirname [info script]] .. .. benches rf bench.tcl]
source [file join [file dirname [info script]] .. gyrator bench.tcl]
source [file join [file dirname [info script]] .. .. layout primitives resarray.tcl]

namespace eval legs {
    variable targets {00 0.9e9 01 1.5e9 10 1.8e9 11 2.4e9}

}

# netlist with the selector's legs and the generator's switch sizes
proc legs::netlist {lengths path} {
    set in [open [file join $rfbench::root build spice bandamp.spice]]
    set text [read $in]
    close $in
    set fingers [assora::resarray::size_switches [lmap length $lengths {expr {round($length * 1000)}}] 0.05]
    foreach index {0 1 2 3} length $lengths count $fingers {
        set text [study::set_params $text selector XR$index [list L $length]]
        set text [study::set_params $text selector XM$index [list W $count nf $count]]
    }
    set out [open $path w]
    puts $out $text
    close $out
    return $fingers
}

# centres of every band at one bias and gain code
proc legs::centres {corner work bias gain} {
    set sp [rfbench::sparameters $corner $work $bias $gain]
    return [dict map {band entry} $sp {dict get $entry fc}]
}

# fit every leg to its target by a secant on log length
proc legs::fit {name lengths bias gain rounds} {
    variable targets
    set work [file join $rfbench::root build study amplifier legs $name]
    set corner [rfbench::study_corner $name $work [file join $work cells.spice]]
    set previous {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set fingers [netlist $lengths [dict get $corner netlist]]
        set fc [centres $corner $work $bias $gain]
        set line "legs: round $round lengths $lengths fingers $fingers"
        foreach band {00 01 10 11} {
            append line [format " %s %.4f" $band [expr {[dict get $fc $band] / 1e9}]]
        }
        puts $line
        flush stdout
        set worst [tcl::mathfunc::max {*}[lmap band {00 01 10 11} {
            expr {abs([dict get $fc $band] / [dict get $targets $band] - 1)}
        }]]
        if {$worst < 0.003} {
            break
        }
        set next {}
        foreach band {00 01 10 11} length $lengths index {0 1 2 3} {
            set slope 0.5
            if {$previous ne ""} {
                set last [lindex [dict get $previous lengths] $index]
                set then [dict get $previous fc $band]
                if {$last != $length} {
                    set slope [expr {-log([dict get $fc $band] / $then) / log($length / $last)}]
                    set slope [expr {min(1.5, max(0.15, $slope))}]
                }
            }
            set ratio [expr {[dict get $fc $band] / [dict get $targets $band]}]
            lappend next [format %.2f [expr {$length * pow($ratio, 1.0 / $slope)}]]
        }
        set previous [dict create lengths $lengths fc $fc]
        set lengths $next
    }
    return $lengths
}

if {[info exists argv0] && [file tail $argv0] eq "legs.tcl"} {
    lassign $argv name lengths bias gain rounds
    puts "legs: fitted at $name [legs::fit $name $lengths $bias $gain $rounds]"
}
