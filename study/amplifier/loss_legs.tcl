# Loss-trim legs with their switches at each corner
source [file join [file dirname [info script]] .. .. benches rf bench.tcl]

set root $rfbench::root

# resistance of each leg behind C_RA, from the real part of the cell's impedance at 1 GHz
foreach {name settings} $rfbench::corners {
    lassign $settings process res cap temp vdd
    set work [file join $root build study amplifier loss_legs $name]
    file mkdir $work
    set lines [list "* loss-trim legs" [spice::corner_header $process $res $cap] ".temp $temp" \
        ".include [file join $root build spice losstrim.spice]" \
        "xtrim a gain1 gain0 vdd 0 losstrim" "vdd vdd 0 $vdd" "vgain1 gain1 0 0" "vgain0 gain0 0 0" \
        "vnode a 0 dc 0.6 ac 1" ".control"]
    foreach gain {0 1 2 3} {
        set bit1 [expr {($gain >> 1) & 1 ? $vdd : 0}]
        set bit0 [expr {$gain & 1 ? $vdd : 0}]
        lappend lines "alter vgain1 dc = $bit1" "alter vgain0 dc = $bit0" "ac lin 3 0.9e9 1.1e9" \
            "let z = -1 / i(vnode)" "let r = real(z)" "meas ac rleg find r at=1e9" "echo \"leg$gain = \$&rleg\"" "destroy all"
    }
    lappend lines .endc .end
    set figures [spice::figures [spice::run $work legs [join $lines \n]]]
    foreach gain {0 1 2 3} {
        puts [format "loss_legs: %s gain code %d leg with switch %.1f ohm" $name $gain [spice::figure $figures leg$gain]]
    }
}
