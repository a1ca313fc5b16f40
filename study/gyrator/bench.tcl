# Gyrator study bench
source [file join [file dirname [info script]] .. .. lib spice.tcl]

namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable work [file join $root build study gyrator]

    # name process res cap temp vdd
    variable corners {
        tt             tt nom  nom  27  1.8
        ss_hot         ss high high 85  1.62
        ff_cold        ff low  low  -40 1.98
        ss_cold        ss high high -40 1.62
        ff_cold_rchigh ff high high -40 1.98
    }

    # sizes as drawn in the schematic
    variable drawn {
        w3 20 l3 0.15 nf3 4
        w4 20 l4 0.15 nf4 4
        w1 20 l1 0.5 nf1 4 i1 200e-6
        cbw 10 cbl 10
        ral 1 ram 1
        legs {99.3 29.1 19.1 9.06}
    }

    # attempts at the corners, the last one the first cut
    variable attempts {
        1 {w3 8 w4 20 l1 0.5 w1 20 nf1 4 cbw 1 cbl 1 legs {59.7 13.58 6.55 9.06}}
        2 {w3 30 w4 40 l1 0.5 w1 100 nf1 20 cbw 1 cbl 1 legs {22.06 3.45 1.08 9.06}}
        3 {w3 30 w4 40 l1 0.2 w1 40 nf1 8 cbw 1 cbl 1 legs {24.87 4.23 1.48 9.06}}
    }
    variable chosen [dict get $attempts 3]

    # loads and bench bias of the feasibility probe
    variable loads {
        icg 1.7e-3 wcg 120 lcg 0.3 nfcg 10 vb2 1.2
        ca 500e-15 wsf 30 nfsf 10 isf 0.9e-3 vbs 1.4
    }

    variable codes {00 01 10}
}

# look up corner settings by name
proc study::corner {name} {
    variable corners
    foreach {corner process res cap temp vdd} $corners {
        if {$corner eq $name} {
            return [dict create process $process res $res cap $cap temp $temp vdd $vdd]
        }
    }
    error "study: unknown corner '$name'"
}

# read the schematic netlist, building it when missing
proc study::schematic {} {
    variable root
    set path [file join $root build spice gyrator.spice]
    if {![file exists $path]} {
        exec make -C $root build/spice/gyrator.spice
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# replace instance parameters inside one subcircuit
proc study::set_params {text subckt instance values} {
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\M" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [lindex $line 0] eq $instance} {
            foreach {key value} $values {
                if {![regsub -nocase "\\m$key=\\S+" $line "$key=$value" line]} {
                    error "study: $instance in $subckt has no $key"
                }
            }
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        error "study: no $instance in subckt $subckt"
    }
    return [join $lines \n]
}

# netlist the schematic with study sizes
proc study::netlist {sizes} {
    set text [schematic]
    dict with sizes {
        set text [set_params $text gyrator XM3 [list L $l3 W $w3 nf $nf3]]
        set text [set_params $text gyrator XM4 [list L $l4 W $w4 nf $nf4]]
        set text [set_params $text gyrator XM5 [list L $l1 W $w1 nf $nf1]]
        set text [set_params $text gyrator XCB [list W $cbw L $cbl]]
        set text [set_params $text gyrator XRA [list L $ral mult $ram]]
        foreach index {0 1 2 3} length $legs {
            set text [set_params $text selector XR$index [list L $length]]
        }
    }
    return $text
}

# merge the drawn sizes with overrides
proc study::sizes {args} {
    variable drawn
    variable loads
    set sizes [dict merge $drawn $loads]
    foreach {key value} $args {
        if {![dict exists $sizes $key]} {
            error "study: unknown size '$key'"
        }
        dict set sizes $key $value
    }
    return $sizes
}

# name the operating-point vectors of the biased devices
proc study::devices {} {
    return {
        M2 nfet m.xm2.msky130_fd_pr__nfet_01v8
        M3 nfet m.xg.xm3.msky130_fd_pr__nfet_01v8_lvt
        M4 nfet m.xg.xm4.msky130_fd_pr__nfet_01v8_lvt
        I1 pfet m.xg.xm5.msky130_fd_pr__pfet_01v8
        M6 nfet m.xm6.msky130_fd_pr__nfet_01v8
    }
}

# write a deck for one corner over I(M3) values and band codes
#
# VRA follows node A through a 1 F low-pass, so R_A carries no bias current
# and I(M3) is exactly the bench value, while VRA is an AC ground.
proc study::deck {corner sizes currents {codes {00 01 10}}} {
    set setting [corner $corner]
    set vdd [dict get $setting vdd]
    set lines [list "* gyrator study at $corner" \
        [spice::corner_header [dict get $setting process] [dict get $setting res] [dict get $setting cap]] \
        ".temp [dict get $setting temp]" [netlist $sizes]]
    dict with sizes {
        lappend lines \
            "vdd vdd 0 $vdd" \
            "vband1 band1 0 0" \
            "vband0 band0 0 0" \
            "xg a b c band1 band0 vpb vra vdd 0 gyrator" \
            "xmb vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 L=$l1 W=$w1 nf=$nf1" \
            "ibias vpb 0 $i1" \
            "rfollow a af 1e9" \
            "cfollow af 0 1" \
            "evra vra 0 af 0 1" \
            "vs src 0 dc 0" \
            "rs src s1 50" \
            "cin s1 in 100p" \
            "ib1 in 0 $icg" \
            "vb2 g2 0 $vb2" \
            "xm2 a g2 in 0 sky130_fd_pr__nfet_01v8 W=$wcg L=$lcg nf=$nfcg" \
            "ipcg vdd a [expr {$icg - 200e-6}]" \
            "cca a 0 $ca" \
            "ccs a g6 1p" \
            "rbs g6 bs 20k" \
            "vbs bs 0 $vbs" \
            "xm6 vdd g6 out 0 sky130_fd_pr__nfet_01v8 W=$wsf L=0.15 nf=$nfsf" \
            "isf out 0 $isf" \
            "cout out o1 100p" \
            "rl o1 0 50" \
            "iprobe 0 a dc 0 ac 1"
    }

    # sweep I(M3) and the band codes
    lappend lines .control
    set index 0
    foreach current $currents {
        set feed [expr {[dict get $sizes icg] - $current}]
        foreach code $codes {
            lappend lines "alter ipcg dc = $feed" \
                "alter vband1 dc = [expr {[string index $code 0] ? $vdd : 0}]" \
                "alter vband0 dc = [expr {[string index $code 1] ? $vdd : 0}]" \
                "op"
            set op {}
            foreach {device type vector} [devices] {
                lappend lines "let vds_$device = abs(@${vector}\[vds\])" \
                    "let vdsat_$device = abs(@${vector}\[vdsat\])" \
                    "let id_$device = abs(@${vector}\[id\])"
                lappend op "vds_$device=\$&vds_$device vdsat_$device=\$&vdsat_$device id_$device=\$&id_$device"
            }
            lappend lines "let va = v(a)" "let vb = v(b)" "let vc = v(c)" "let vin = v(in)" \
                "let cgg3 = abs(@m.xg.xm3.msky130_fd_pr__nfet_01v8_lvt\[cgg\])" \
                "let cgs3 = abs(@m.xg.xm3.msky130_fd_pr__nfet_01v8_lvt\[cgs\])" \
                "let cgd3 = abs(@m.xg.xm3.msky130_fd_pr__nfet_01v8_lvt\[cgd\])" \
                "let gm3 = @m.xg.xm3.msky130_fd_pr__nfet_01v8_lvt\[gm\]" \
                "let gm4 = @m.xg.xm4.msky130_fd_pr__nfet_01v8_lvt\[gm\]" \
                "echo \"op $index va=\$&va vb=\$&vb vc=\$&vc vin=\$&vin cgs3=\$&cgs3 cgd3=\$&cgd3 cgg3=\$&cgg3 gm3=\$&gm3 gm4=\$&gm4 [join $op]\" >> rows.txt" \
                "ac dec 1000 1e8 1e10" \
                "let za = mag(v(a))" \
                "let ya = real(1/v(a))" \
                "meas ac fpk max_at za from=0.5e9 to=3.5e9" \
                "meas ac zpk max za from=0.5e9 to=3.5e9" \
                "let gra = abs(real(evra#branch/v(a)))" \
                "meas ac ra find gra at=1e9" \
                "meas ac yapk find ya at=\$&fpk" \
                "meas ac yamin min ya" \
                "meas ac fyamin min_at ya" \
                "echo \"row $index corner=$corner i3=$current code=$code fpk=\$&fpk zpk=\$&zpk yamin=\$&yamin fyamin=\$&fyamin ga=\$&ra yapk=\$&yapk\" >> rows.txt" \
                "destroy all"
            incr index
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# run one corner and return its rows as dicts
#
# The rows go to a file of their own, because ngspice's progress lines on
# stderr can land inside a long line of the merged output.
proc study::run {corner sizes currents {codes {00 01 10}} {tag run}} {
    variable work
    set folder [file join $work $tag $corner]
    file delete -force [file join $folder rows.txt]
    spice::run $folder gyrator [deck $corner $sizes $currents $codes]
    set in [open [file join $folder rows.txt]]
    set output [read $in]
    close $in
    foreach line [split $output \n] {
        if {![regexp {^(op|row) (\d+) (.*)$} $line -> kind index fields]} continue
        foreach field $fields {
            lassign [split $field =] key value
            dict set table $index $key $value
        }
    }
    set rows {}
    if {[info exists table]} {
        dict for {index row} $table {
            foreach key {fpk zpk yamin ga va vb vds_I1 vdsat_I1} {
                if {![dict exists $row $key]} {
                    error "study: $corner row $index has no $key"
                }
            }
            lappend rows $row
        }
    }
    if {[llength $rows] != [llength $currents] * [llength $codes]} {
        error "study: $corner returned [llength $rows] rows"
    }
    return $rows
}
