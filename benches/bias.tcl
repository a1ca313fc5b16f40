# Bias testbench of the band amplifier
source [file join [file dirname [info script]] rf bench.tcl]

namespace eval biasbench {
    # transistors that must stay in saturation, by instance in the amplifier
    variable devices {
        xm1 nfet_01v8 xm1r nfet_01v8 xm2 nfet_01v8 xm2r nfet_01v8
        xmp pfet_01v8_lvt xm3 nfet_01v8_lvt xm4 nfet_01v8_lvt xm5 pfet_01v8 xm5r pfet_01v8
        xm3r nfet_01v8_lvt xmk nfet_01v8 xmkr nfet_01v8 xmt pfet_01v8
        xme1 pfet_01v8_lvt xme2 pfet_01v8_lvt xmn1 nfet_01v8 xmn2 nfet_01v8
        xmn3 nfet_01v8 xmn4 nfet_01v8 xmq1 pfet_01v8 xmq2 pfet_01v8
        xm6 nfet_01v8 xm7 nfet_01v8 xms pfet_01v8 xmsr pfet_01v8 xm7r nfet_01v8
    }
    variable lowest 0
    variable highest 31
}

# device vector of one amplifier transistor
proc biasbench::vector {instance model quantity} {
    return "@m.xdut.xamp.$instance.msky130_fd_pr__$model\[$quantity\]"
}

# operating points at the lowest and highest bias codes, every gain code
proc biasbench::deck {corner} {
    variable devices
    variable lowest
    variable highest
    set lines [rfbench::testbench $corner $lowest 0 00 nodes]
    lappend lines .control

    # nominal reference current first, for I(M3)
    lappend lines "alter ii3r dc = [dict get [rfbench::pin_table] I3R]" "op"
    lappend lines "echo \"i3_ua = \$&[vector xm3 nfet_01v8_lvt id]\"" "destroy all"
    foreach bias [list $lowest $highest] {
        foreach gain {0 1 2 3} {
            set bits [rfbench::gain_bits $gain]
            set vdd [dict get $corner vdd]
            lappend lines "alter ii3r dc = [rfbench::i3r $bias]" \
                "alter vgain1 dc = [rfbench::level $bits 0 $vdd]" "alter vgain0 dc = [rfbench::level $bits 1 $vdd]" "op"
            foreach {instance model} $devices {
                set vds [vector $instance $model vds]
                set vdsat [vector $instance $model vdsat]
                lappend lines "let margin = abs($vds) - abs($vdsat)" \
                    "echo \"headroom b$bias g$gain $instance = \$&margin\""
            }
            lappend lines "destroy all"
        }
    }
    lappend lines .endc
    return $lines
}

# smallest margin and where it is, from the deck's output
proc biasbench::headroom {output} {
    set least ""
    foreach line [split $output \n] {
        if {![regexp {^headroom (b\d+ g\d) (\S+) = (\S+)\s*$} $line -> point instance value]} {
            continue
        }
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "bias: headroom of $instance at $point is '$value'"
        }
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $instance $point]
        }
    }
    if {$least eq ""} {
        error "bias: no headroom lines in the output"
    }
    return $least
}

# servo step: I3R steps up by a tenth at 1 us, I(M3) is read until 8 us
proc biasbench::step_deck {corner} {
    set lines [rfbench::testbench $corner 16 0 00 nodes]
    set low [rfbench::i3r 16]
    set high [expr {1.1 * $low}]
    set index [lsearch -regexp $lines {^ii3r }]
    if {$index < 0} {
        error "bias: the testbench has no ii3r source"
    }
    set lines [lreplace $lines $index $index [format "ii3r vdd i3r pwl(0 %.6g 1u %.6g 1.01u %.6g)" $low $low $high]]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        "save [vector xm3 nfet_01v8_lvt id]" "tran 2n 8u 0 5n" \
        "wrdata step.txt [vector xm3 nfet_01v8_lvt id]" .endc
    return $lines
}

# overshoot and settling of a step response
#
# The level before the step is the mean over the 0.2 us ahead of it, the
# final level the mean over the last 0.5 us. Overshoot is in percent of the
# step, settling is the last time the trace lies outside 1 % of the step.
proc biasbench::step_response {times values at} {
    if {[llength $times] != [llength $values] || [llength $times] < 10} {
        error "bias: step trace is too short or garbled"
    }
    set end [lindex $times end]
    set before {}
    set after {}
    foreach t $times v $values {
        if {![string is double -strict $v] || !($v > -Inf && $v < Inf)} {
            error "bias: step trace holds '$v'"
        }
        if {$t >= $at - 0.2e-6 && $t < $at} {
            lappend before $v
        }
        if {$t >= $end - 0.5e-6} {
            lappend after $v
        }
    }
    if {[llength $before] < 3 || [llength $after] < 3} {
        error "bias: step trace does not cover the windows"
    }
    set initial [expr {[tcl::mathop::+ {*}$before] / [llength $before]}]
    set final [expr {[tcl::mathop::+ {*}$after] / [llength $after]}]
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "bias: the trace did not move with the step"
    }
    set peak 0.0
    set settle 0.0
    foreach t $times v $values {
        if {$t < $at} {
            continue
        }
        set peak [expr {max($peak, ($v - $final) / $step)}]
        if {abs($v - $final) > 0.01 * abs($step)} {
            set settle [expr {$t - $at}]
        }
    }
    return [dict create overshoot_pct [expr {100.0 * $peak}] settle_s $settle step $step]
}

if {[info exists argv0] && [file tail $argv0] eq "bias.tcl"} {
    set corner [rfbench::corner_from_env]
    set work [rfbench::setting SIGNOFF_DIR]
    set output [rfbench::simulate $work bias [biasbench::deck $corner]]
    set figures [spice::figures $output]
    puts [format "i3_ua = %.3f" [expr {1e6 * [spice::figure $figures i3_ua]}]]
    lassign [biasbench::headroom $output] least instance point
    puts "bias: least VDS - VDSAT is [format %.1f [expr {1e3 * $least}]] mV in $instance at $point"
    puts [format "headroom_mv = %.2f" [expr {1e3 * $least}]]

    # servo step, only where no mismatch sample is drawn
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        exit 0
    }
    rfbench::simulate $work step [biasbench::step_deck $corner]
    set table [rf::read_table [file join $work step.txt]]
    set vector [string tolower [biasbench::vector xm3 nfet_01v8_lvt id]]
    set response [biasbench::step_response [rf::column $table time] [rf::column $table $vector] 1e-6]
    puts [format "servo_overshoot_pct = %.2f" [dict get $response overshoot_pct]]
    puts [format "servo_settle_us = %.3f" [expr {1e6 * [dict get $response settle_s]}]]
}
