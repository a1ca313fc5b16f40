# Supply current of the amplifier by branch
source [file join [file dirname [info script]] .. .. benches rf bench.tcl]

namespace eval supply {

    # branch, instance, model
    variable branches {
        "M1 (common-gate branch)" xm1 nfet_01v8
        "Mp (feed of node A)" xmp pfet_01v8_lvt
        "M3 (gyrator follower)" xm3 nfet_01v8_lvt
        "I1 (M5)" xm5 pfet_01v8
        "Ms (follower source)" xms pfet_01v8
        "M3 replica" xm3r nfet_01v8_lvt
        "servo amplifier tail" xmt pfet_01v8
        "servo amplifier output" xmq2 pfet_01v8
        "reference core (MP1)" xref.xmp1 pfet_01v8
        "reference core (MP2)" xref.xmp2 pfet_01v8
        "reference trim first stage (MD2)" xref.xmd2 pfet_01v8
    }
}

if {[info exists argv0] && [file tail $argv0] eq "supply.tcl"} {
    lassign $argv name bias gain
    set work [file join $rfbench::root build study amplifier supply $name]
    set corner [rfbench::study_corner $name $work]
    set lines [rfbench::testbench $corner $bias $gain 00 nodes]
    lappend lines .control op "echo \"idd = \$&i(vdd)\""
    set index 0
    foreach {label instance model} $supply::branches {
        set path [expr {[string match xref.* $instance] ? $instance : "xamp.$instance"}]
        lappend lines "echo \"branch$index = \$&@m.xdut.$path.msky130_fd_pr__$model\[id\]\""
        incr index
    }
    lappend lines .endc
    set figures [spice::figures [rfbench::simulate $work supply $lines]]
    set index 0
    foreach {label instance model} $supply::branches {
        puts [format "supply: %s %-26s %.3f mA" $name $label [expr {1e3 * abs([spice::figure $figures branch$index])}]]
        incr index
    }
    puts [format "supply: %s %-26s %.3f mA" $name "total from VDD" [expr {-1e3 * [spice::figure $figures idd]}]]
}
