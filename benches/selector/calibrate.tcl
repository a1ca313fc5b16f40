# Switch model calibration
#
# Writes layout/primitives/switch_model.tcl, the pfet_01v8 switch figures
# that the resarray estimate uses: on-resistance fit and junction and
# overlap capacitance, at the three signed-off corners.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib spice.tcl]
set work [file join $root build calibrate]
file mkdir $work

set corners {
    tt      {tt 27 1.8}
    ss_hot  {ss 85 1.62}
    ff_cold {ff -40 1.98}
}
set channel_levels {1.2 1.3 1.4 1.5 1.6 1.7}
set body_offsets {-0.18 0 0.18}
set width 4
set fingers 4
set length 0.15

# on-resistance sweep of one switch
proc ron_sweep {corner process temp vdd} {
    global width fingers length channel_levels body_offsets work
    set lib [spice::kit_library]
    set lines {}
    foreach offset $body_offsets {
        foreach level $channel_levels {
            lappend lines "alterparam vc=$level" "alterparam vb=[expr {$vdd + $offset}]" reset op \
                "let r = 0.002/i(vd)" "echo \"point $offset $level \$&r\""
        }
    }
    set deck [join [list "* switch on-resistance" ".lib $lib $process" ".temp $temp" \
        ".param vc=1.5 vb=$vdd" "Vb nb 0 {vb}" "Vg g 0 0" "Vs s 0 {vc}" "Vd d 0 {vc-0.002}" \
        "XM1 d g s nb sky130_fd_pr__pfet_01v8 W=$width L=$length nf=$fingers" \
        ".control" {*}$lines ".endc" ".end"] \n]
    set output [spice::run [file join $work $corner] ron $deck]
    set points {}
    foreach line [split $output \n] {
        if {[regexp {^point (\S+) (\S+) (\S+)} $line -> offset level r]} {
            lappend points [list [expr {$vdd + $offset}] $level [expr {$r * $width}]]
        }
    }
    if {[llength $points] != [llength $body_offsets] * [llength $channel_levels]} {
        error "calibrate: $corner on-resistance sweep returned [llength $points] points"
    }
    return $points
}

# fit r*W = a / (vch - vt(vb - vch)) + rc, vt = vt0 + gamma (sqrt(0.8 + vsb) - sqrt(0.8))
proc fit_ron {points} {
    set best {}
    for {set i 0} {$i <= 300} {incr i} {
        set vt0 [expr {0.30 + 0.002 * $i}]
        for {set j 0} {$j <= 60} {incr j} {
            set gamma [expr {0.01 * $j}]
            set sx 0; set sy 0; set sxx 0; set sxy 0; set n 0
            set valid 1
            foreach p $points {
                lassign $p vb vch rw
                set vt [expr {$vt0 + $gamma * (sqrt(0.8 + $vb - $vch) - sqrt(0.8))}]
                set overdrive [expr {$vch - $vt}]
                if {$overdrive < 0.1} { set valid 0; break }
                set x [expr {1.0 / $overdrive}]
                set sx [expr {$sx + $x}]; set sy [expr {$sy + $rw}]
                set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $rw}]
                incr n
            }
            if {!$valid} continue
            set a [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
            set rc [expr {($sy - $a * $sx) / $n}]
            set worst 0
            foreach p $points {
                lassign $p vb vch rw
                set vt [expr {$vt0 + $gamma * (sqrt(0.8 + $vb - $vch) - sqrt(0.8))}]
                set model [expr {$a / ($vch - $vt) + $rc}]
                set worst [expr {max($worst, abs($model / $rw - 1))}]
            }
            if {$best eq {} || $worst < [lindex $best 4]} {
                set best [list $a $vt0 $gamma $rc $worst]
            }
        }
    }
    return $best
}

# junction, overlap and channel capacitance of a switch terminal
# The kit's pfet takes the gate edge out of the drain perimeter (pd - W) and clamps that at
# zero, so the wide case grows pd with W to keep the sidewall away from the gate the same.
# The model names the lower terminal of a pfet its drain, and at ss_hot a drain carries
# 0.04 fF more per finger. In the selector the junction leakage of a leg node lifts it a
# little above node B, so the leg sides are sources and the bus sides drains. A 1 uV offset
# on the held terminal sets the same roles here. The channel cases drive both terminals, as
# an on switch in a leg sees it.
proc cap_sweep {corner process temp vdd} {
    global work
    set lib [spice::kit_library]
    set cases {
        base  {1.0 0.28 1.56 off source}
        area  {1.0 0.56 1.56 off source}
        perim {1.0 0.28 3.12 off source}
        wide  {2.0 0.28 2.56 off source}
        drain {1.0 0.28 1.56 off drain}
        pair  {1.0 0.28 1.56 off both}
        on    {1.0 0.28 1.56 on both}
        tied  {1.0 0 0 off tied}
    }
    set lines {}
    set elements {}
    set k 0
    foreach {name geometry} $cases {
        lassign $geometry w ad pd state drive
        set gate [expr {$state eq "on" ? 0 : "nb"}]
        lappend elements "Vd$k d$k 0 dc 1.45 ac 1"
        if {$drive eq "tied"} {
            # a dummy: gate, source and drain on one node, no diffusion counted
            lappend elements "XM$k d$k d$k d$k nb sky130_fd_pr__pfet_01v8 W=$w L=0.15 nf=1 ad=0 pd=0 as=0 ps=0"
            set current "i(vd$k)"
        } else {
            set held [dict get {source 1.449999 drain 1.450001 both 1.45} $drive]
            set ac [expr {$drive eq "both" ? 1 : 0}]
            lappend elements "XM$k d$k $gate s$k nb sky130_fd_pr__pfet_01v8 W=$w L=0.15 nf=1 ad=$ad pd=$pd as=$ad ps=$pd" \
                "Vs$k s$k 0 dc $held ac $ac"
            set current [expr {$ac ? "(i(vd$k) + i(vs$k))" : "i(vd$k)"}]
        }
        lappend lines "let c_$name = -imag($current)/(2*pi*1e6)" "echo \"cap $name \$&c_$name\""
        incr k
    }
    set deck [join [list "* switch capacitance" ".lib $lib $process" ".temp $temp" \
        "Vb nb 0 $vdd" {*}$elements ".control" "ac lin 1 1e6 1e6" {*}$lines ".endc" ".end"] \n]
    set output [spice::run [file join $work $corner] cap $deck]
    set caps [dict create]
    foreach line [split $output \n] {
        if {[regexp {^cap (\S+) (\S+)} $line -> name c]} {
            dict set caps $name $c
        }
    }
    foreach name [dict keys $cases] {
        if {![dict exists $caps $name]} { error "calibrate: $corner capacitance '$name' missing" }
    }
    # per um2 of area, per um of perimeter off the gate edge, per um of gate width at a
    # source and more at a drain, per um of width at each terminal when on, per dummy um
    set area [expr {([dict get $caps area] - [dict get $caps base]) / 0.28 * 1e15}]
    set perim [expr {([dict get $caps perim] - [dict get $caps base]) / 1.56 * 1e15}]
    set overlap [expr {([dict get $caps wide] - [dict get $caps base]) * 1e15}]
    set drain [expr {([dict get $caps drain] - [dict get $caps base]) * 1e15}]
    set channel [expr {([dict get $caps on] - [dict get $caps pair]) / 2 * 1e15}]
    set dummy [expr {[dict get $caps tied] * 1e15}]
    return [list $area $perim $overlap $drain $channel $dummy]
}

# run every corner and write the table
set table {}
foreach {corner setting} $corners {
    lassign $setting process temp vdd
    puts "calibrate: $corner on-resistance"
    flush stdout
    set fit [fit_ron [ron_sweep $corner $process $temp $vdd]]
    lassign $fit a vt0 gamma rc worst
    puts [format "  a %.1f ohm um V, vt0 %.3f V, gamma %.2f, rc %.1f ohm um, worst fit error %.1f %%" $a $vt0 $gamma $rc [expr {100 * $worst}]]
    puts "calibrate: $corner capacitance"
    flush stdout
    lassign [cap_sweep $corner $process $temp $vdd] area perim overlap drain channel dummy
    puts [format "  junction %.3f fF/um2, %.4f fF/um, off gate %.4f fF/um and %.4f fF/um more at a drain, on channel %.4f fF/um, dummy %.4f fF/um" \
        $area $perim $overlap $drain $channel $dummy]
    lappend table $corner [list a [format %.2f $a] vt0 [format %.4f $vt0] gamma [format %.3f $gamma] \
        rc [format %.2f $rc] junction_area [format %.4f $area] junction_perimeter [format %.5f $perim] \
        overlap [format %.5f $overlap] drain [format %.5f $drain] channel [format %.5f $channel] \
        dummy [format %.5f $dummy]]
}
set out [open [file join $root layout primitives switch_model.tcl] w]
puts $out "# Generated by benches/selector/calibrate.tcl from ngspice runs of pfet_01v8; do not edit"
puts $out "namespace eval assora::switch_model {"
puts $out "    variable corners {"
foreach {corner values} $table {
    puts $out "        $corner {$values}"
}
puts $out "    }"
puts $out "}"
close $out
puts "calibrate: wrote layout/primitives/switch_model.tcl"
