# Least Re(Y_A) of the amplifier over the bias codes
source [file join [file dirname [info script]] .. .. benches rf bench.tcl]

namespace eval stability {
}

# least Re(Y_A) from 0.1 GHz to 10 GHz at every bias code and band, one gain code
proc stability::sweep {corner work gain} {
    set vdd [dict get $corner vdd]
    set node $rfbench::node_a
    set name "stability_g$gain"
    set lines [rfbench::testbench $corner 0 $gain 00 nodes]
    lappend lines .control "alter @vs\[acmag\] = 0" "alter @iprobe\[acmag\] = 1"
    for {set bias 0} {$bias <= 31} {incr bias} {
        lappend lines {*}[rfbench::set_trim $bias $vdd]
        foreach band {00 01 10 11} {
            lappend lines {*}[rfbench::set_band $band $vdd] "ac dec 100 0.1e9 10e9" \
                "let ya = real(1 / v($node))" "meas ac least min ya" \
                "echo \"least $bias $band = \$&least\"" "destroy all"
        }
    }
    lappend lines .endc
    set output [rfbench::simulate $work $name $lines]
    set least [dict create]
    foreach line [split $output \n] {
        if {[regexp {^least (\d+) (\d\d) = (\S+)\s*$} $line -> bias band value]} {
            if {![string is double -strict $value]} {
                error "stability: least Re(Y_A) at bias $bias band $band is '$value'"
            }
            dict set least $bias $band $value
        }
    }
    if {[dict size $least] != 32} {
        error "stability: [dict size $least] of 32 bias codes came back"
    }
    return $least
}

if {[info exists argv0] && [file tail $argv0] eq "stability.tcl"} {
    set name [lindex $argv 0]
    set work [file join $rfbench::root build study amplifier stability $name]
    set corner [rfbench::study_corner $name $work]
    foreach gain {0 1 2 3} {
        set least [stability::sweep $corner $work $gain]
        set positive {}
        set worst ""
        dict for {bias bands} $least {
            set binding [tcl::mathfunc::min [dict get $bands 00] [dict get $bands 01] [dict get $bands 10]]
            if {$binding > 0} {
                lappend positive $bias
            }
            if {$worst eq "" || $binding < [lindex $worst 0]} {
                set worst [list $binding $bias]
            }
            puts [format "stability: %s gain %d bias %2d least Re(Y_A) mS 00 %.3f 01 %.3f 10 %.3f 11 %.3f" $name $gain $bias \
                {*}[lmap band {00 01 10 11} {expr {1e3 * [dict get $bands $band]}}]]
        }
        set range [expr {[llength $positive] ? "[lindex $positive 0] to [lindex $positive end] ([llength $positive] codes)" : "none"}]
        puts [format "stability: %s gain %d positive over bands 00 to 10 at bias codes %s, least %.3f mS at code %d" \
            $name $gain $range [expr {1e3 * [lindex $worst 0]}] [lindex $worst 1]]
    }
}
