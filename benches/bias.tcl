# Bias testbench of the band amplifier
source [file join [file dirname [info script]] rf bench.tcl]

namespace eval biasbench {
    # transistors that must stay in saturation, by instance in the bandamp
    variable devices {
        xamp.xm1 nfet_01v8 xamp.xm1r nfet_01v8 xamp.xm2 nfet_01v8 xamp.xm2r nfet_01v8
        xamp.xmp pfet_01v8_lvt xamp.xm3 nfet_01v8_lvt xamp.xm4 nfet_01v8_lvt
        xamp.xm5 pfet_01v8 xamp.xm5r pfet_01v8
        xamp.xm3r nfet_01v8_lvt xamp.xmk nfet_01v8 xamp.xmkr nfet_01v8 xamp.xmt pfet_01v8
        xamp.xme1 pfet_01v8_lvt xamp.xme2 pfet_01v8_lvt xamp.xmn1 nfet_01v8 xamp.xmn2 nfet_01v8
        xamp.xmn3 nfet_01v8 xamp.xmn4 nfet_01v8 xamp.xmq1 pfet_01v8 xamp.xmq2 pfet_01v8
        xamp.xm6 nfet_01v8 xamp.xm7 nfet_01v8 xamp.xms pfet_01v8 xamp.xmsr pfet_01v8 xamp.xm7r nfet_01v8
        xref.xmn1 nfet_01v8 xref.xmn2 nfet_01v8 xref.xmp1 pfet_01v8 xref.xmp2 pfet_01v8
        xref.xmnp nfet_01v8 xref.xmpd pfet_01v8 xref.xmlcg pfet_01v8 xref.xmlg2 pfet_01v8 xref.xmlbs pfet_01v8
        xref.xmlp1 nfet_01v8 xref.xmlsf nfet_01v8
        xref.xmt0 nfet_01v8 xref.xmd2 pfet_01v8 xref.xmb pfet_01v8
    }

    # trim legs that are on at the lowest and at the highest bias code only
    variable low_legs {
        xref.xmx1 pfet_01v8 xref.xmx2 pfet_01v8 xref.xmx3 pfet_01v8
    }
    variable high_legs {
        xref.xmt1 nfet_01v8 xref.xmt2 nfet_01v8 xref.xmt3 nfet_01v8
        xref.xml0 pfet_01v8 xref.xml1 pfet_01v8 xref.xml2 pfet_01v8
    }
    variable lowest 0
    variable highest 31

    # bias code of I(M3) for the mismatch samples, the code the trim routine picks at tt
    variable nominal 11
}

# device vector of one bandamp transistor
proc biasbench::vector {instance model quantity} {
    return "@m.xdut.$instance.msky130_fd_pr__$model\[$quantity\]"
}

# operating points at the lowest and highest bias codes, every gain code
proc biasbench::deck {corner} {
    variable devices
    variable low_legs
    variable high_legs
    variable lowest
    variable highest
    variable nominal
    set vdd [dict get $corner vdd]
    set lines [rfbench::testbench $corner $nominal 0 00 nodes]
    lappend lines .control

    # I(M3) at the nominal code first
    lappend lines "op"
    lappend lines "echo \"i3_ua = \$&[vector xamp.xm3 nfet_01v8_lvt id]\"" "destroy all"
    foreach bias [list $lowest $highest] {
        set checked [concat $devices [expr {$bias == $highest ? $high_legs : $low_legs}]]
        foreach gain {0 1 2 3} {
            set bits [rfbench::gain_bits $gain]
            lappend lines {*}[rfbench::set_trim $bias $vdd] \
                "alter vgain1 dc = [rfbench::level $bits 0 $vdd]" "alter vgain0 dc = [rfbench::level $bits 1 $vdd]" "op"
            foreach {instance model} $checked {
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

# servo step: the bias code steps from 16 to 18 (TRIM1 rises, I3R up by
# 2/19) at 1 us, and I(M3) is read until 8 us
proc biasbench::step_deck {corner} {
    set vdd [dict get $corner vdd]
    set lines [rfbench::testbench $corner 16 0 00 nodes]
    set index [lsearch -regexp $lines {^vtrim1 }]
    if {$index < 0} {
        error "bias: the testbench has no vtrim1 source"
    }
    set lines [lreplace $lines $index $index "vtrim1 trim1 0 pwl(0 0 1u 0 1.01u $vdd)"]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        "save [vector xamp.xm3 nfet_01v8_lvt id]" "tran 2n 8u 0 5n" \
        "wrdata step.txt [vector xamp.xm3 nfet_01v8_lvt id]" .endc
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
    set work [spice::setting SIGNOFF_DIR]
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
    set vector [string tolower [biasbench::vector xamp.xm3 nfet_01v8_lvt id]]
    set response [biasbench::step_response [rf::column $table time] [rf::column $table $vector] 1e-6]
    puts [format "servo_overshoot_pct = %.2f" [dict get $response overshoot_pct]]
    puts [format "servo_settle_us = %.3f" [expr {1e6 * [dict get $response settle_s]}]]
}
