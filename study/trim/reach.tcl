# Trim reach at one corner
source [file join [file dirname [info script]] .. .. benches rf bench.tcl]

if {[llength $argv] != 1} {
    error "usage: tclsh study/trim/reach.tcl CORNER"
}
set name [lindex $argv 0]
set work [file join $rfbench::root build study trim_reach $name]
set corner [rfbench::study_corner $name $work]
set vdd [dict get $corner vdd]

# sweep every bias code and band code in one run per gain code
set rows {}
foreach gain {0 1 2 3} {
    set run [format "reach_g%d" $gain]
    set lines [rfbench::testbench $corner 0 $gain 00 nodes]
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    for {set bias 0} {$bias <= $trim::top} {incr bias} {
        lappend lines {*}[rfbench::set_trim $bias $vdd]
        foreach band $rfbench::bands {
            lappend lines {*}[rfbench::set_band $band $vdd] "ac dec 1000 0.5e9 3.5e9" \
                [format "wrdata %s_b%02d_%s.txt v(p2)" $run $bias $band] "destroy all"
        }
    }
    lappend lines .endc
    puts "reach: $name gain code $gain"
    flush stdout
    rfbench::simulate $work $run $lines

    # read the centres back
    for {set bias 0} {$bias <= $trim::top} {incr bias} {
        set row [list $gain $bias]
        foreach band $rfbench::bands {
            set table [rf::read_table [file join $work [format "%s_b%02d_%s.txt" $run $bias $band]]]
            set peak [rf::centre [rf::column $table frequency] [rfbench::magnitudes $table v(p2) 2.0] 0.5e9 3.5e9]
            lappend row [format %.5f [expr {[dict get $peak f] / 1e9}]]
        }
        lappend rows $row
    }
}

# write the table
set path [file join $work fc.txt]
set out [open $path w]
puts $out "# gain bias fc_00 fc_01 fc_10 fc_11 (GHz) at $name"
foreach row $rows {
    puts $out $row
}
close $out
puts "reach: wrote $path"
