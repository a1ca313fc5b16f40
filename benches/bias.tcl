# Bias testbench of the band amplifier
source [file join [file dirname [info script]] rf bench.tcl]

namespace eval biasbench {
    # transistors that must stay in saturation, by instance in the amplifier
    variable devices {
        xm1 nfet_01v8 xm1r nfet_01v8 xm2 nfet_01v8 xm2r nfet_01v8
        xmp pfet_01v8 xm3 nfet_01v8_lvt xm4 nfet_01v8_lvt xm5 pfet_01v8 xm5r pfet_01v8
        xm3r nfet_01v8_lvt xmk nfet_01v8 xmkr nfet_01v8 xmt pfet_01v8
        xme1 pfet_01v8_lvt xme2 pfet_01v8_lvt xml1 nfet_01v8 xml2 nfet_01v8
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
        if {![string is double -strict $value]} {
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

if {[info exists argv0] && [file tail $argv0] eq "bias.tcl"} {
    set corner [rfbench::corner_from_env]
    set work [rfbench::setting SIGNOFF_DIR]
    set output [rfbench::simulate $work bias [biasbench::deck $corner]]
    set figures [spice::figures $output]
    puts [format "i3_ua = %.3f" [expr {1e6 * [spice::figure $figures i3_ua]}]]
    lassign [biasbench::headroom $output] least instance point
    puts "bias: least VDS - VDSAT is [format %.1f [expr {1e3 * $least}]] mV in $instance at $point"
    puts [format "headroom_mv = %.2f" [expr {1e3 * $least}]]
}
