# Gyrator sizing search at tt
source [file join [file dirname [info script]] legs.tcl]

# coarse grid, then a finer one around its best point
set grids {
    coarse {
        w3 {10 20}
        w4 {20 40}
        load {{0.5 20} {0.25 10} {0.15 6}}
        cb {1 3}
    }
    fine {
        w3 {6 8 12}
        w4 {15 20 25}
        load {{0.5 20} {0.35 14}}
        cb {1 2}
    }
}
set stage [expr {[llength $argv] ? [lindex $argv 0] : "coarse"}]
if {![dict exists $grids $stage]} {
    error "sizing: unknown grid '$stage'"
}
set grid [dict get $grids $stage]
set report [file join $study::work sizing_$stage.md]
file mkdir $study::work

# score the gyrator's own conductance against the window, with R_A at tt
proc score {rows ra} {
    set low [expr {1.0 / 1250 - 1.0 / $ra}]
    set high [expr {1.0 / 735 - 1.0 / $ra}]
    set worst 0
    foreach {code row} $rows {
        set conductance [expr {[dict get $row yapk] - [dict get $row ga]}]
        set worst [expr {max($worst, $low - $conductance, $conductance - $high)}]
    }
    return $worst
}

# fit the legs for every point of the grid
set lines [list "| W3 (µm) | W4 (µm) | I1 L/W (µm) | C_B (µm) | Legs 00/01/10 (µm) | G_gyr 00/01/10 (mS) | I1 margin (mV) | Outside window (mS) |" \
    "|---|---|---|---|---|---|---|---|"]
set start [clock seconds]
foreach w3 [dict get $grid w3] {
    foreach w4 [dict get $grid w4] {
        foreach load [dict get $grid load] {
            foreach cb [dict get $grid cb] {
                lassign $load l1 w1
                set sizes [study::sizes w3 $w3 w4 $w4 l1 $l1 w1 $w1 nf1 [expr {max(1, int($w1 / 5))}] cbw $cb cbl $cb]
                lassign [study::fit_legs tt $sizes 200e-6] sizes rows
                set conductances {}
                foreach {code row} $rows {
                    lappend conductances [format %.2f [expr {1e3 * ([dict get $row yapk] - [dict get $row ga])}]]
                }
                set row [lindex $rows 1]
                set margin [expr {1000 * ([dict get $row vds_I1] - [dict get $row vdsat_I1])}]
                set outside [expr {1e3 * [score $rows [expr {1.0 / [dict get $row ga]}]]}]
                set line [format "| %s | %s | %s/%s | %s × %s | %s | %s | %.0f | %.2f |" $w3 $w4 $l1 $w1 $cb $cb \
                    [join [lrange [dict get $sizes legs] 0 2] /] [join $conductances /] $margin [expr {max(0, $outside)}]]
                puts "sizing: $line"
                flush stdout
                lappend lines $line
            }
        }
    }
}

# write the table
set out [open $report w]
puts $out [join $lines \n]
close $out
puts "sizing: [expr {[clock seconds] - $start}] s, table in $report"
