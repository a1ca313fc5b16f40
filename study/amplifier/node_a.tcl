# Node A capacitance of the amplifier
source [file join [file dirname [info script]] .. .. benches rf bench.tcl]
foreach name {wiring draw mosrow guardring mimcap} {
    source [file join $rfbench::root layout primitives $name.tcl]
}

namespace eval nodea {

    # Terminals on node A as the generators would draw them: what, call, net.
    # mosrow has no pfet_01v8_lvt, so Mp's row is estimated as pfet_01v8 of
    # the same geometry, and C_RA is four 22.5 um units because one unit may
    # not exceed 30 um.
    variable terminals {
        "M2 drain"            {mosrow::estimate_for nfet_01v8 12000 300 25 1} D
        "M4 gate"             {mosrow::estimate_for nfet_01v8_lvt 10000 150 6 1} G
        "M3 source"           {mosrow::estimate_for nfet_01v8_lvt 3000 150 10 1 iso} S
        "M3 body (p-well)"    {mosrow::estimate_for nfet_01v8_lvt 3000 150 10 1 iso} B
        "Mp drain"            {mosrow::estimate_for pfet_01v8 10000 3000 24 1} D
        "C_RA top plate"      {mimcap::estimate_for 2 2 22500 22500} TOP
        "coupling cap top"    {mimcap::estimate_for 1 1 22000 22000} TOP
    }
}

# C_A from the slope of Im(Y_A): d Im(Y_A) / d omega is 2 C_A at resonance
proc nodea::slope_capacitance {corner work bias gain band} {
    set vdd [dict get $corner vdd]
    set name [format "nodea_b%02d_g%d_%s" $bias $gain $band]
    set lines [rfbench::testbench $corner $bias $gain $band nodes]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        "alter @vs\[acmag\] = 0" "alter @iprobe\[acmag\] = 1" "ac dec 2000 0.5e9 3.5e9" \
        "wrdata $name.txt v($rfbench::node_a)" .endc
    rfbench::simulate $work $name $lines
    set table [rf::read_table [file join $work $name.txt]]
    set freqs [rf::column $table frequency]
    set impedance [rfbench::magnitudes $table v($rfbench::node_a) 1.0]
    set fc [dict get [rf::centre $freqs $impedance 0.5e9 3.5e9] f]
    set susceptance [lmap re [rf::column $table v($rfbench::node_a).re] im [rf::column $table v($rfbench::node_a).im] {
        expr {-$im / ($re * $re + $im * $im)}
    }]
    set low [expr {$fc * 0.99}]
    set high [expr {$fc * 1.01}]
    set slope [expr {([rf::at $freqs $susceptance $high] - [rf::at $freqs $susceptance $low]) / (2 * 3.141592653589793 * ($high - $low))}]
    return [list $fc [expr {$slope / 2.0}]]
}

# device capacitance on node A to AC ground from the operating point
#
# M2 and Mp have their drains on A and their gates on decoupled nodes, M4
# its gate, M3 its source and body. The junctions are left out here because
# the generators' estimates below hold them, and Cgs3 couples A to node C,
# which is the three-node model's part.
proc nodea::device_capacitance {corner work bias gain} {
    set devices {
        M2 xm2 nfet_01v8 {cgdo cdd}
        Mp xmp pfet_01v8_lvt {cgdo cdd}
        M4 xm4 nfet_01v8_lvt {cgg}
    }
    set name [format "nodea_op_b%02d_g%d" $bias $gain]
    set lines [rfbench::testbench $corner $bias $gain 01 nodes]
    lappend lines .control op
    foreach {label instance model quantities} $devices {
        foreach quantity $quantities {
            lappend lines "echo \"cap_${label}_$quantity = \$&@m.xdut.xamp.$instance.msky130_fd_pr__$model\[$quantity\]\""
        }
    }
    lappend lines .endc
    set figures [spice::figures [rfbench::simulate $work $name $lines]]
    set parts [dict create]
    foreach {label instance model quantities} $devices {
        set sum 0.0
        foreach quantity $quantities {
            set sum [expr {$sum + abs([spice::figure $figures cap_${label}_$quantity])}]
        }
        dict set parts $label $sum
    }
    return $parts
}

if {[info exists argv0] && [file tail $argv0] eq "node_a.tcl"} {
    # codes per corner as the rf testbench chose them
    lassign $argv name bias gain
    set work [file join $rfbench::root build study amplifier node_a $name]
    set corner [rfbench::study_corner $name $work]
    foreach band {00 01 10} {
        lassign [nodea::slope_capacitance $corner $work $bias $gain $band] fc farads
        puts [format "node_a: %s band %s fc %.3f GHz C_A %.1f fF from the schematic" $name $band [expr {$fc / 1e9}] [expr {$farads * 1e15}]]
    }
    set devices 0.0
    dict for {label farads} [nodea::device_capacitance $corner $work $bias $gain] {
        set devices [expr {$devices + $farads}]
        puts [format "node_a: %s device %-3s %.1f fF" $name $label [expr {$farads * 1e15}]]
    }
    puts [format "node_a: %s devices without junctions %.1f fF" $name [expr {$devices * 1e15}]]
    set total 0.0
    foreach {what call net} $nodea::terminals {
        set value [dict get [assora::[lindex $call 0] {*}[lrange $call 1 end]] $net]
        set total [expr {$total + $value}]
        puts [format "node_a: estimate %-18s %.1f fF" $what $value]
    }
    puts [format "node_a: estimate total %.1f fF" $total]
    puts [format "node_a: %s devices and estimate %.1f fF" $name [expr {$devices * 1e15 + $total}]]
}
