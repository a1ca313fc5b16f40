# Gyrator corners and trim reach
source [file join [file dirname [info script]] legs.tcl]

set attempt [expr {[llength $argv] ? [lindex $argv 0] : 3}]
if {![dict exists $study::attempts $attempt]} {
    error "corners: unknown attempt '$attempt'"
}
set sizes [study::sizes {*}[dict get $study::attempts $attempt]]
set nominal 200e-6
set ends [list 90e-6 $nominal 378e-6]
set corners {tt ss_hot ff_cold ss_cold ff_cold_rchigh}
if {[llength $argv] > 1} {
    set corners [lrange $argv 1 end]
}

# sweep I(M3) from 0.45 to 1.89 of nominal in equal ratios, with nominal added
set currents {}
for {set step 0} {$step <= 30} {incr step} {
    lappend currents [format %.4g [expr {90e-6 * pow(4.2, $step / 30.0)}]]
}
set currents [lsort -real -unique [concat $currents $ends]]

# run every corner
set results [dict create]
set start [clock seconds]
foreach corner $corners {
    set begin [clock seconds]
    puts "corners: attempt $attempt at $corner, [llength $currents] currents by 3 codes"
    flush stdout
    dict set results $corner [study::run $corner $sizes $currents {00 01 10} corners]
    puts "corners: $corner done in [expr {[clock seconds] - $begin}] s"
    flush stdout
}
set runtime [expr {[clock seconds] - $start}]

# pick the rows of one corner at one current
proc rows_at {rows current} {
    set found {}
    foreach row $rows {
        if {abs([dict get $row i3] - $current) < 1e-9} {
            lappend found $row
        }
    }
    return $found
}
proc ua {current} {
    format %.0f [expr {$current * 1e6}]
}
proc ghz {frequency} {
    set text [format %.3f [expr {$frequency / 1e9}]]
    if {$frequency < 0.501e9 || $frequency > 3.499e9} {
        append text " (edge)"
    }
    return $text
}

# tabulate headroom at the trim ends
set lines [list "| Corner | I(M3) (µA) | M2 | M3 | M4 | I1 | M6 | V(A) (V) | V(B) (V) | V(RFIN) (V) | I(I1) (µA) |" \
    "|---|---|---|---|---|---|---|---|---|---|---|"]
set smallest {}
foreach corner $corners {
    foreach current $ends {
        set margins {}
        set row [lindex [rows_at [dict get $results $corner] $current] 0]
        foreach device {M2 M3 M4 I1 M6} {
            set margin 1e9
            foreach each [rows_at [dict get $results $corner] $current] {
                set margin [expr {min($margin, 1000 * ([dict get $each vds_$device] - [dict get $each vdsat_$device]))}]
            }
            lappend margins [format %.0f $margin]
            if {$smallest eq "" || $margin < [lindex $smallest 0]} {
                set smallest [list $margin $device $corner $current]
            }
        }
        lappend lines "| $corner | [ua $current] | [join $margins { | }] | [format %.3f [dict get $row va]] | [format %.3f [dict get $row vb]] | [format %.3f [dict get $row vin]] | [format %.1f [expr {1e6 * [dict get $row id_I1]}]] |"
    }
}
set headroom [join $lines \n]

# tabulate centre and |Z_A| at the trim ends
set lines [list "| Corner | I(M3) (µA) | fc 00 (GHz) | fc 01 (GHz) | fc 10 (GHz) | Z_A 00 (Ω) | Z_A 01 (Ω) | Z_A 10 (Ω) | R_A (Ω) |" \
    "|---|---|---|---|---|---|---|---|---|"]
foreach corner $corners {
    foreach current $ends {
        set frequencies {}
        set impedances {}
        foreach row [rows_at [dict get $results $corner] $current] {
            lappend frequencies [ghz [dict get $row fpk]]
            set impedance [dict get $row zpk]
            set mark [expr {$impedance < 735 || $impedance > 1250 ? " (out)" : ""}]
            lappend impedances [format %.0f $impedance]$mark
        }
        lappend lines "| $corner | [ua $current] | [join $frequencies { | }] | [join $impedances { | }] | [format %.0f [expr {1.0 / [dict get $row ga]}]] |"
    }
}
set window [join $lines \n]

# find the least Re(Y_A) over the whole sweep
set lines [list "| Corner | Least Re(Y_A) (mS) | At (GHz) | Code | I(M3) (µA) |" "|---|---|---|---|---|"]
foreach corner $corners {
    set least {}
    foreach row [dict get $results $corner] {
        if {$least eq "" || [dict get $row yamin] < [dict get $least yamin]} {
            set least $row
        }
    }
    lappend lines [format "| %s | %.3f | %.3f | %s | %s |" $corner [expr {1e3 * [dict get $least yamin]}] \
        [expr {[dict get $least fyamin] / 1e9}] [dict get $least code] [ua [dict get $least i3]]]
}
set stability [join $lines \n]

# find the best single I(M3) per corner
set targets {00 0.9e9 01 1.5e9 10 1.8e9}
set lines [list "| Corner | Best I(M3) (µA) | Ratio to nominal | fc 00 (GHz) | fc 01 (GHz) | fc 10 (GHz) | Worst error | Z_A 00/01/10 (Ω) | Within ±4% |" \
    "|---|---|---|---|---|---|---|---|---|"]
set sweep [list "| Corner | I(M3) (µA) | fc 00 (GHz) | fc 01 (GHz) | fc 10 (GHz) |" "|---|---|---|---|---|"]
foreach corner $corners {
    set best {}
    foreach current $currents {
        set rows [rows_at [dict get $results $corner] $current]
        set worst 0
        set frequencies {}
        set impedances {}
        foreach row $rows {
            set target [dict get $targets [dict get $row code]]
            set worst [expr {max($worst, abs([dict get $row fpk] / $target - 1))}]
            lappend frequencies [ghz [dict get $row fpk]]
            lappend impedances [format %.0f [dict get $row zpk]]
        }
        lappend sweep "| $corner | [ua $current] | [join $frequencies { | }] |"
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $current $worst $frequencies $impedances]
        }
    }
    lassign $best current worst frequencies impedances
    set verdict [expr {$worst <= 0.04 ? "yes" : "no"}]
    if {$current == [lindex $currents 0] || $current == [lindex $currents end]} {
        append verdict ", at the end of the sweep"
    }
    lappend lines [format "| %s | %s | %.2f | %s | %.1f %% | %s | %s |" $corner [ua $current] [expr {$current / $nominal}] \
        [join $frequencies { | }] [expr {100 * $worst}] [join $impedances /] $verdict]
}
set reach [join $lines \n]

# read the gate of M3 from the operating point
set lines [list "| Corner | Cgg of M3 (fF) | Cgs of M3 (fF) | Cgd of M3 (fF) |" "|---|---|---|---|"]
foreach corner $corners {
    set row [lindex [rows_at [dict get $results $corner] $nominal] 0]
    lappend lines [format "| %s | %.2f | %.2f | %.2f |" $corner [expr {1e15 * [dict get $row cgg3]}] \
        [expr {1e15 * [dict get $row cgs3]}] [expr {1e15 * [dict get $row cgd3]}]]
}
set gate [join $lines \n]

# write the report
set report [file join $study::work corners_attempt$attempt.md]
set out [open $report w]
puts $out "Attempt $attempt: [dict get $study::attempts $attempt]\n"
foreach {title table} [list Headroom $headroom Window $window "Re(Y_A)" $stability "Trim reach" $reach "M3 gate" $gate Sweep [join $sweep \n]] {
    puts $out "## $title\n\n$table\n"
}
close $out
puts "corners: smallest VDS - VDSAT [format %.0f [lindex $smallest 0]] mV ([lrange $smallest 1 end])"
puts "corners: $runtime s in all, report in $report"
