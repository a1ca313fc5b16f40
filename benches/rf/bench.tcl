# RF testbench of the band amplifier
namespace eval rfbench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    variable bands {00 01 10 11}
    variable binding {00 01 10}
    variable kick_amps 100e-6
    variable kick_at 2e-9

    # nodes inside the cell, as the schematic netlist names them
    variable node_a xdut.xamp.a

    # corners of the project's own studies: process, res, cap, temp, vdd
    variable corners {
        tt             {tt nom nom 27 1.8}
        ss_hot         {ss high high 85 1.62}
        ff_cold        {ff low low -40 1.98}
        ss_cold        {ss high high -40 1.62}
        ff_cold_rchigh {ff high high -40 1.98}
        ss_hot_rclow   {ss low low 85 1.62}
        ff_hot_lowv    {ff low low 85 1.62}
        sf_hot         {sf nom nom 85 1.62}
        fs_cold        {fs nom nom -40 1.98}
    }
}

source [file join $rfbench::root lib spice.tcl]
source [file join $rfbench::root lib rf.tcl]
source [file join $rfbench::root trim search.tcl]

# five-bit bias code, TRIM4 first
proc rfbench::trim_bits {bias} {
    set bias [trim::whole $bias $trim::top "bias code"]
    set bits ""
    foreach bit {4 3 2 1 0} {
        append bits [expr {($bias >> $bit) & 1}]
    }
    return $bits
}

# TRIM pin sources of one bias code, as instance lines or as alter lines
proc rfbench::trim_sources {bias vdd} {
    set bits [trim_bits $bias]
    set lines {}
    foreach bit {4 3 2 1 0} index {0 1 2 3 4} {
        lappend lines "vtrim$bit trim$bit 0 [level $bits $index $vdd]"
    }
    return $lines
}
proc rfbench::set_trim {bias vdd} {
    return [lmap line [trim_sources $bias $vdd] {
        lassign $line name plus minus value
        format "alter %s dc = %s" $name $value
    }]
}

# logic level of one bit of a code
proc rfbench::level {code bit vdd} {
    return [expr {[string index $code $bit] eq "1" ? $vdd : 0}]
}

# two-bit gain code from 0..3
proc rfbench::gain_bits {gain} {
    return [format %d%d [expr {($gain >> 1) & 1}] [expr {$gain & 1}]]
}

# cell, supplies and codes
#
# ports: nodes (source and load of 50 ohm), sp (.sp ports) or open
# (no termination at all, for the kick with open ports).
proc rfbench::testbench {corner bias gain band ports} {
    variable node_a
    dict with corner {}
    set bits [gain_bits $gain]
    set lines [list "* rf testbench $ports" ".include $header" ".temp $temp" ".include $netlist"]

    # Raise the pivot threshold tenfold. With the default one, .sp and .ac
    # of the .sp ports gave S21 0.28 dB below every other solve of band 10 at
    # tt (KLU, this threshold, the source-and-load ports). KLU itself cannot
    # run .noise in ngspice-45.
    lappend lines ".options pivrel=1e-2"
    lappend lines "xdut rfin band1 band0 trim4 trim3 trim2 trim1 trim0 gain1 gain0 rfout vdd 0 bandamp"
    lappend lines "vdd vdd 0 $vdd"
    lappend lines "vband1 band1 0 [level $band 0 $vdd]" "vband0 band0 0 [level $band 1 $vdd]"
    lappend lines "vgain1 gain1 0 [level $bits 0 $vdd]" "vgain0 gain0 0 [level $bits 1 $vdd]"
    lappend lines {*}[trim_sources $bias $vdd]

    # ports; the source resistor sits at 290 K for the noise figure
    set dtemp [format %.2f [expr {290.0 - 273.15 - $temp}]]
    switch -- $ports {
        nodes {
            lappend lines "vs src 0 dc 0 ac 1" "rs src p1 50 dtemp=$dtemp" "cin p1 rfin 100p" \
                "cout rfout p2 100p" "rl p2 0 50 noisy=0" "iprobe 0 $node_a dc 0 ac 0"
        }
        sp {
            lappend lines "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50" "cin p1 rfin 100p" \
                "cout rfout p2 100p" "vp2 p2 0 dc 0 ac 0 portnum 2 z0 50"
        }
        open {}
        default {
            error "rf: unknown port set '$ports'"
        }
    }
    return $lines
}

# magnitude of a complex column, times a scale
proc rfbench::magnitudes {table vector scale} {
    set re [rf::column $table $vector.re]
    set im [rf::column $table $vector.im]
    return [lmap x $re y $im {expr {$scale * hypot($x, $y)}}]
}

# corner dict of a study run, with its model header written into the run folder
proc rfbench::study_corner {name work {netlist ""}} {
    variable corners
    variable root
    if {![dict exists $corners $name]} {
        error "rf: unknown corner '$name'"
    }
    lassign [dict get $corners $name] process res cap temp vdd
    file mkdir $work
    set header [file join $work header.spice]
    set out [open $header w]
    puts $out [spice::corner_header $process $res $cap]
    close $out
    if {$netlist eq ""} {
        set netlist [file join $root build spice bandamp.spice]
    }
    return [dict create name $name vdd $vdd temp $temp header $header netlist $netlist]
}

# corner dict from signoff's environment
proc rfbench::corner_from_env {} {
    return [dict create name [spice::setting SIGNOFF_CORNER] vdd [spice::setting SIGNOFF_VDD] \
        temp [spice::setting SIGNOFF_TEMP] header [spice::setting SIGNOFF_HEADER] \
        netlist [spice::setting SIGNOFF_NETLIST]]
}

# gain code safety for the trim search: every kick with terminated ports decays
proc rfbench::safe {corner work gain bias} {
    set ratios [kicks $corner $work $bias $gain nodes]
    set worst [tcl::mathfunc::max {*}[dict values $ratios]]
    puts [format "rf: kick ratio %.3g at gain code %d, bias code %d" $worst $gain $bias]
    return [expr {$worst < 0.1}]
}

# band switch inside a control block
proc rfbench::set_band {band vdd} {
    return [list "alter vband1 dc = [level $band 0 $vdd]" "alter vband0 dc = [level $band 1 $vdd]"]
}

# run one deck and return its output
proc rfbench::simulate {work name lines} {
    puts "rf: running $name"
    flush stdout
    return [spice::run $work $name [join [concat $lines {.end}] \n]]
}

# centre, |Z_A| and S21 of the binding bands at one pair of codes
#
# One call is one .ac run of the trim search: a single ngspice run that
# sweeps S21 from the port and then Z_A from a probe at node A, band by band.
proc rfbench::evaluate {corner work bias gain} {
    variable binding
    variable node_a
    set vdd [dict get $corner vdd]
    set name [format "trim_b%02d_g%d" $bias $gain]
    set lines [testbench $corner $bias $gain 00 nodes]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "op"
    foreach band $binding {
        lappend lines {*}[set_band $band $vdd]
        lappend lines "alter @vs\[acmag\] = 1" "alter @iprobe\[acmag\] = 0" "ac dec 1000 0.5e9 3.5e9" \
            "wrdata ${name}_s_$band.txt v(p2)" "destroy all"
        lappend lines "alter @vs\[acmag\] = 0" "alter @iprobe\[acmag\] = 1" "ac dec 1000 0.5e9 3.5e9" \
            "wrdata ${name}_z_$band.txt v($node_a)" "destroy all"
    }
    lappend lines .endc
    simulate $work $name $lines

    # read back
    set fc [dict create]
    set za [dict create]
    foreach band $binding {
        set table [rf::read_table [file join $work ${name}_s_$band.txt]]
        set freqs [rf::column $table frequency]
        set gains [magnitudes $table v(p2) 2.0]
        set peak [rf::centre $freqs $gains 0.5e9 3.5e9]
        dict set fc $band [dict get $peak f]
        set table [rf::read_table [file join $work ${name}_z_$band.txt]]
        set impedance [magnitudes $table v($node_a) 1.0]
        dict set za $band [rf::at [rf::column $table frequency] $impedance [dict get $peak f]]
    }
    return [dict create fc $fc za $za]
}

# kick ratio of every band at one pair of codes, ports terminated or open
proc rfbench::kicks {corner work bias gain ports} {
    variable bands
    variable node_a
    variable kick_amps
    variable kick_at
    set vdd [dict get $corner vdd]
    set name [format "kick_%s_b%02d_g%d" $ports $bias $gain]
    set lines [testbench $corner $bias $gain 00 $ports]
    lappend lines [format "ikick 0 %s dc 0 pulse(0 %g %g 20p 20p 1n 1)" $node_a $kick_amps $kick_at]
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    foreach band $bands {
        lappend lines {*}[set_band $band $vdd] "tran 10p 45n" "wrdata ${name}_$band.txt v($node_a)" "destroy all"
    }
    lappend lines .endc
    simulate $work $name $lines
    set ratios [dict create]
    foreach band $bands {
        set table [rf::read_table [file join $work ${name}_$band.txt]]
        # time the windows from the end of the 1 ns pulse
        set after [expr {$kick_at + 1e-9}]
        dict set ratios $band [rf::kick_ratio [rf::column $table time] [rf::column $table v($node_a)] $after]
    }
    return $ratios
}

# S-parameters of every band at one pair of codes
proc rfbench::sparameters {corner work bias gain} {
    variable bands
    set vdd [dict get $corner vdd]
    set name [format "sp_b%02d_g%d" $bias $gain]
    set lines [testbench $corner $bias $gain 00 sp]
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    foreach band $bands {
        lappend lines {*}[set_band $band $vdd] "sp dec 1000 0.1e9 10e9" \
            "wrdata ${name}_$band.txt s_1_1 s_2_1 s_2_2" "destroy all"
    }
    lappend lines .endc
    simulate $work $name $lines
    set result [dict create]
    foreach band $bands {
        set table [rf::read_table [file join $work ${name}_$band.txt]]
        set freqs [rf::column $table frequency]
        set s21 [magnitudes $table s_2_1 1.0]
        set peak [rf::centre $freqs $s21 0.5e9 3.5e9]
        set fc [dict get $peak f]
        set entry [dict create fc $fc edge [dict get $peak edge]]
        foreach {key vector} {s11 s_1_1 s21 s_2_1 s22 s_2_2} {
            set magnitude [magnitudes $table $vector 1.0]
            dict set entry $key [expr {20 * log10([rf::at $freqs $magnitude $fc])}]
            dict set entry ${key}_trace $magnitude
        }
        dict set entry freqs $freqs
        lappend result $band $entry
    }
    return $result
}

# largest |S11| or |S22| in dB from 0.1 GHz to 10 GHz over the bands
proc rfbench::gamma {sp} {
    set values {}
    dict for {band entry} $sp {
        foreach key {s11_trace s22_trace} {
            foreach magnitude [dict get $entry $key] {
                lappend values [expr {20 * log10($magnitude)}]
            }
        }
    }
    return [rf::gamma_peak $values]
}

# supply current, S21 from node voltages, |Z_A| and noise at the centres
#
# centres: band -> centre frequency from .sp. The .ac sweep from the source
# gives S21 as 2 V(p2) / V(src) across the 50 ohm load, and the output
# stage's gain as V(p2) / V(A).
proc rfbench::at_centres {corner work bias gain centres} {
    variable bands
    variable node_a
    set vdd [dict get $corner vdd]
    set name [format "nodes_b%02d_g%d" $bias $gain]
    set lines [testbench $corner $bias $gain 00 nodes]
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    foreach band $bands {
        set fc [dict get $centres $band]
        set lo [expr {$fc * 0.98}]
        set hi [expr {$fc * 1.02}]
        lappend lines {*}[set_band $band $vdd] "op" "echo \"idd_$band = \$&i(vdd)\"" "destroy all"
        lappend lines "alter @vs\[acmag\] = 1" "alter @iprobe\[acmag\] = 0" "ac lin 41 $lo $hi" \
            "wrdata ${name}_s_$band.txt v(p2) v($node_a)" "destroy all"
        lappend lines "alter @vs\[acmag\] = 0" "alter @iprobe\[acmag\] = 1" "ac lin 41 $lo $hi" \
            "wrdata ${name}_z_$band.txt v($node_a)" "destroy all"
        lappend lines "alter @vs\[acmag\] = 1" "alter @iprobe\[acmag\] = 0" \
            "noise v(p2) vs lin 3 $lo $hi 1" "setplot noise1" "wrdata ${name}_n_$band.txt all" "destroy all"
    }
    lappend lines .endc
    set output [simulate $work $name $lines]
    set figures [spice::figures $output]

    set result [dict create]
    foreach band $bands {
        set fc [dict get $centres $band]
        # ngspice gives the current into the source's positive node
        set idd [expr {-[spice::figure $figures idd_$band]}]
        set table [rf::read_table [file join $work ${name}_s_$band.txt]]
        set freqs [rf::column $table frequency]
        set v2 [rf::column $table v(p2).re]
        set w2 [rf::column $table v(p2).im]
        set s21 [rf::s21_from_nodes [rf::at $freqs $v2 $fc] [rf::at $freqs $w2 $fc] 1.0]
        set output [rf::at $freqs [magnitudes $table v(p2) 1.0] $fc]
        set follower [expr {20 * log10($output / [rf::at $freqs [magnitudes $table v($node_a) 1.0] $fc])}]
        set table [rf::read_table [file join $work ${name}_z_$band.txt]]
        set za [rf::at [rf::column $table frequency] [magnitudes $table v($node_a) 1.0] $fc]
        set table [rf::read_table [file join $work ${name}_n_$band.txt]]
        set nf [rf::noise_figure $table rs "" $fc]
        set shares [rf::noise_shares $table rs "" $fc]
        dict set result $band [dict create idd $idd s21 $s21 za $za nf $nf shares $shares follower $follower]
    }
    return $result
}

# input 1 dB compression of one band at its centre
#
# A sine of rising EMF drives the 50 ohm source. The gain is 2 V2 / Vs from
# the fundamental of the load voltage over the last 20 periods of 60 ns, and
# the available input power is Vs^2 / 400 ohm.
proc rfbench::compression {corner work bias gain band fc} {
    set vdd [dict get $corner vdd]
    set name [format "p1db_b%02d_g%d_%s" $bias $gain $band]
    set powers {}
    for {set dbm -54} {$dbm <= -15} {incr dbm 3} {
        lappend powers $dbm
    }
    set lines [testbench $corner $bias $gain $band nodes]
    set index [lsearch -regexp $lines {^vs }]
    set lines [lreplace $lines $index $index [format "vs src 0 dc 0 sin(0 1m %.6g)" $fc]]
    set step [expr {1.0 / ($fc * 80)}]
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    foreach dbm $powers {
        set amplitude [expr {sqrt(400e-3 * pow(10, $dbm / 10.0))}]
        lappend lines [format "alter @vs\[sin\] = \[ 0 %.6g %.6g \]" $amplitude $fc] \
            [format "tran %.4g 60n 0 %.4g" $step $step] "wrdata ${name}_$dbm.txt v(p2)" "destroy all"
    }
    lappend lines .endc
    simulate $work $name $lines
    set gains {}
    foreach dbm $powers {
        set amplitude [expr {sqrt(400e-3 * pow(10, $dbm / 10.0))}]
        set table [rf::read_table [file join $work ${name}_$dbm.txt]]
        set v2 [rf::fundamental [rf::column $table time] [rf::column $table v(p2)] $fc 20]
        lappend gains [expr {20 * log10(2 * $v2 / $amplitude)}]
    }
    return [dict create powers $powers gains $gains p1db [rf::p1db $powers $gains]]
}
