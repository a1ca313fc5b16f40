# Reference start-up settling
source [file join [file dirname [info script]] .. lib spice.tcl]
source [file join [file dirname [info script]] .. lib rf.tcl]

namespace eval startup {
    variable ramp_end 100e-6
    variable band 0.01

    # The run must go on well past the ramp, so that an output that never
    # settles reads far over the 10 us row.
    variable least_window 50e-6

    # Design currents at bias code 11, in A. A live current below half of
    # its design value is taken as the zero-current state.
    variable design {icg 58e-6 ig2 24e-6 ibs 12e-6 i3r 18e-6 ip1 40e-6 isf 20e-6}
}

# read the live currents of the operating point
proc startup::live {path} {
    variable design
    set table [rf::read_table $path]
    set live [dict create]
    foreach name [dict keys $design] {
        set values [rf::column $table live_$name]
        if {[llength $values] != 1} {
            error "startup: $path holds [llength $values] rows, expected one"
        }
        dict set live $name [lindex $values 0]
    }
    return $live
}

# read the start-up waveforms
proc startup::waves {path} {
    variable design
    variable ramp_end
    variable least_window
    set table [rf::read_table $path]
    set times [rf::column $table time]
    rf::rising $times time 1
    if {[lindex $times end] < $ramp_end + $least_window} {
        error "startup: $path ends at [lindex $times end] s, too soon after the ramp"
    }
    set waves [dict create time $times]
    foreach name [dict keys $design] {
        dict set waves $name [rf::column $table $name]
    }
    return $waves
}

# check for a running state
proc startup::running {name live} {
    variable design
    expr {$live >= [dict get $design $name] / 2.0}
}

# find when a current enters its band for good, after the ramp, or "" if never
proc startup::settle {times values live} {
    variable ramp_end
    variable band
    rf::paired $times $values "time and current"
    set edge [expr {$band * abs($live)}]
    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $live) > $edge} {
            set last $index
        }
        incr index
    }
    if {$last == [llength $values] - 1} {
        return ""
    }
    if {$last < 0} {
        return 0.0
    }

    # interpolate the crossing of the band edge
    set before [lindex $values $last]
    set after [lindex $values $last+1]
    set limit [expr {$before > $live ? $live + $edge : $live - $edge}]
    set start [lindex $times $last]
    set entry [expr {$start + ([lindex $times $last+1] - $start) * ($before - $limit) / ($before - $after)}]
    return [expr {max(0.0, $entry - $ramp_end)}]
}

proc startup::main {} {
    variable design
    variable ramp_end
    variable band
    set folder [spice::setting SIGNOFF_DIR]
    set live [live [file join $folder live.txt]]
    set waves [waves [file join $folder startup.txt]]
    set times [dict get $waves time]
    set window [expr {[lindex $times end] - $ramp_end}]

    # settle each output against its live current
    set worst 0.0
    foreach name [dict keys $design] {
        set current [dict get $live $name]
        if {![running $name $current]} {
            puts [format "startup: %s live current %.3f uA is below half of its design %.0f uA, so the operating point is not running" \
                $name [expr {$current * 1e6}] [expr {[dict get $design $name] * 1e6}]]
            set worst $window
            continue
        }
        set time [settle $times [dict get $waves $name] $current]
        if {$time eq ""} {
            puts [format "startup: %s did not settle within the %.1f us after the ramp" $name [expr {$window * 1e6}]]
            set worst $window
            continue
        }
        puts [format "startup: %s live %.3f uA, within %g%% from %.3f us after the ramp" \
            $name [expr {$current * 1e6}] [expr {$band * 100}] [expr {$time * 1e6}]]
        set worst [expr {max($worst, $time)}]
    }
    puts [format "settle_us = %.3f" [expr {$worst * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main} message]} {
        puts stderr "startup: FAILED: $message"
        exit 1
    }
}
