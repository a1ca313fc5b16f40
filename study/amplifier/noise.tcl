# Noise attempts of the amplifier at one corner
source [file join [file dirname [info script]] .. .. benches rf bench.tcl]
source [file join [file dirname [info script]] .. gyrator bench.tcl]

namespace eval noise {
    # sizes of Mp, of M1 with its reference and of M2 per attempt, instance {key value ...}
    variable attempts {
        1 {XMP {model pfet_01v8 L 0.5 W 240 nf 24} XM1 {L 0.3 W 240 nf 24} XM1R {L 0.3 W 10 nf 1} XM2 {L 0.3 W 240 nf 20}}
        2 {XMP {model pfet_01v8_lvt L 1.5 W 240 nf 24} XM1 {L 0.5 W 120 nf 12} XM1R {L 0.5 W 5 nf 1} XM2 {L 0.3 W 240 nf 20}}
        3 {XMP {model pfet_01v8_lvt L 2 W 240 nf 24} XM1 {L 0.5 W 120 nf 12} XM1R {L 0.5 W 5 nf 1} XM2 {L 0.3 W 240 nf 20}}
        4 {XMP {model pfet_01v8_lvt L 3 W 240 nf 24} XM1 {L 0.5 W 80 nf 8} XM1R {L 0.5 W 3.33 nf 1} XM2 {L 0.3 W 240 nf 20}}
        5 {XMP {model pfet_01v8_lvt L 3 W 240 nf 24} XM1 {L 0.5 W 80 nf 8} XM1R {L 0.5 W 3.33 nf 1} XM2 {L 0.4 W 240 nf 20} XM2R {L 0.4 W 6 nf 1}}
        6 {XMP {model pfet_01v8_lvt L 3 W 240 nf 24} XM1 {L 0.5 W 80 nf 8} XM1R {L 0.5 W 3.33 nf 1} XM2 {L 0.3 W 300 nf 25}}
    }
}

# netlist of the schematic with one attempt's sizes
proc noise::netlist {attempt path} {
    variable attempts
    set in [open [file join $rfbench::root build spice bandamp.spice]]
    set text [read $in]
    close $in
    dict for {instance values} [dict get $attempts $attempt] {
        if {[dict exists $values model]} {
            set model [dict get $values model]
            regsub -line "^($instance \\S+ \\S+ \\S+ \\S+ )sky130_fd_pr__\\S+" $text "\\1sky130_fd_pr__$model" text
            set values [dict remove $values model]
        }
        set text [study::set_params $text amplifier $instance $values]
    }
    set out [open $path w]
    puts $out $text
    close $out
    return $path
}

# trim, then the noise figure of every band
proc noise::run {attempt name} {
    set work [file join $rfbench::root build study amplifier noise$attempt $name]
    file mkdir $work
    set corner [rfbench::study_corner $name $work [netlist $attempt [file join $work cells.spice]]]

    # trim without the kick, then measure at the centres
    set result [trim::search [list rfbench::evaluate $corner $work] {apply {{gain bias} {return 1}}}]
    set bias [dict get $result bias]
    set gain [dict get $result gain]
    set sp [rfbench::sparameters $corner $work $bias $gain]
    set centres [dict map {band entry} $sp {dict get $entry fc}]
    set nodes [rfbench::at_centres $corner $work $bias $gain $centres]
    set line [format "attempt %s %s bias %d gain %d" $attempt $name $bias $gain]
    foreach band {00 01 10} {
        append line [format " | %s fc %.3f S21 %.2f S11 %.2f NF %.2f" $band \
            [expr {[dict get $sp $band fc] / 1e9}] [dict get $sp $band s21] [dict get $sp $band s11] [dict get $nodes $band nf]]
    }
    append line [format " | Idd %.3f mA" [expr {1e3 * [dict get $nodes 00 idd]}]]
    puts $line
    return $line
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    lassign $argv attempt name
    noise::run $attempt $name
}
