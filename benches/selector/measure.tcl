# Selector measurements
namespace eval selector {}

# leg lengths, switch fingers and side as the cell script sets them
proc selector::parameters {root} {
    set child [interp create]
    $child eval [list source [file join $root layout primitives resarray.tcl]]
    $child eval [list source [file join $root layout cells selector.tcl]]
    set params [dict create]
    foreach name {legs fingers side} {
        if {![$child eval [list info exists $name]]} {
            interp delete $child
            error "selector: layout/cells/selector.tcl does not set '$name'"
        }
        dict set params $name [$child eval [list set $name]]
    }
    interp delete $child
    return $params
}

# switch on-resistance and node capacitance of each code from one ngspice run
proc selector::measure {work header netlist vdd channel count side} {
    foreach path [list $header $netlist] {
        if {![file exists $path]} {
            error "selector: $path not found"
        }
    }
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    if {$side ni {b c}} {
        error "selector: side must be b or c, got '$side'"
    }
    set step 0.01
    # the switch drop: from its leg node to C, or from B to its leg node
    set frequency 1e6
    set lines {}
    for {set code 0} {$code < $count} {incr code} {
        set band1 [expr {($code >> 1) & 1 ? $vdd : 0}]
        set band0 [expr {$code & 1 ? $vdd : 0}]
        set drop [expr {$side eq "c" ? "(v(xsel.l$code) - v(c))" : "(v(b) - v(xsel.l$code))"}]
        lappend lines "alter @vband1\[dc\] = $band1" "alter @vband0\[dc\] = $band0"
        lappend lines "alter @vb\[dc\] = $channel" "alter @vc\[dc\] = [expr {$channel - $step}]" "op" \
            "let ron$code = $drop / i(vc)" "print ron$code"
        lappend lines "alter @vc\[dc\] = $channel" "alter @vb\[acmag\] = 1" "alter @vc\[acmag\] = 0" "ac lin 1 $frequency $frequency" \
            "let cb$code = -imag(i(vb)) / (2 * pi * $frequency) * 1e15" "print cb$code"
        lappend lines "alter @vb\[acmag\] = 0" "alter @vc\[acmag\] = 1" "ac lin 1 $frequency $frequency" \
            "let cc$code = -imag(i(vc)) / (2 * pi * $frequency) * 1e15" "print cc$code"
    }
    set deck [join [list "* selector characterisation" \
        ".include $header" ".include $netlist" ".options reltol=1e-6 abstol=1e-15 vntol=1e-9" \
        "Vdd vdd 0 $vdd" "Vss vss 0 0" "Vband1 band1 0 0" "Vband0 band0 0 0" \
        "Vb b 0 dc $channel ac 0" "Vc c 0 dc $channel ac 0" \
        "Xsel b c band1 band0 vdd vss selector" \
        ".control" {*}$lines ".endc" ".end"] \n]
    set output [spice::run $work selector $deck]
    set figures [spice::figures $output]
    set result [dict create]
    for {set code 0} {$code < $count} {incr code} {
        foreach name [list ron$code cb$code cc$code] {
            set value [spice::figure $figures $name]
            if {$value <= 0} {
                error "selector: $name = $value is not positive"
            }
            dict set result $name $value
        }
    }
    return $result
}

# signed error of an estimate against the extracted figure, in percent
proc selector::error_pct {estimate extracted} {
    foreach value [list $estimate $extracted] {
        if {![string is double -strict $value]} {
            error "selector: '$value' is not a number"
        }
    }
    if {$extracted <= 0} {
        error "selector: extracted figure $extracted is not positive"
    }
    return [expr {100.0 * ($estimate - $extracted) / $extracted}]
}

# largest magnitude of a list of signed errors
proc selector::worst {errors} {
    if {[llength $errors] == 0} {
        error "selector: no errors to judge"
    }
    set worst 0.0
    foreach value $errors {
        if {![string is double -strict $value]} {
            error "selector: '$value' is not a number"
        }
        set worst [expr {max($worst, abs(double($value)))}]
    }
    return $worst
}

# markdown table of estimate against extraction per code
proc selector::table {rows} {
    set lines [list "| Code | Ron est. (ohm) | Ron ext. (ohm) | Error | C(B) est. (fF) | C(B) ext. (fF) | Error | C(C) est. (fF) | C(C) ext. (fF) | Error |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach entry $rows {
        set cells [list [format %02b [dict get $entry code]]]
        foreach {est ext} {ron_est ron_ext cB_est cB_ext cC_est cC_ext} {
            set e [dict get $entry $est]
            set x [dict get $entry $ext]
            set digits [expr {[string match ron* $est] ? "%.0f" : "%.2f"}]
            lappend cells [format $digits $e] [format $digits $x] [format "%+.1f %%" [error_pct $e $x]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# errors past the limit, in their given order
proc selector::misses {errors limit} {
    set past {}
    foreach value $errors {
        if {abs($value) > $limit} {
            lappend past $value
        }
    }
    return $past
}
