# Generator estimates against extraction
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib spice.tcl]
source [file join $root layout primitives resarray.tcl]
source [file join $root benches selector measure.tcl]
source [file join $root benches wiring.tcl]

# corner and files from signoff, or from the command line
proc setting {name {default ""}} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    if {$default ne ""} {
        return $default
    }
    error "estimate: $name is not set"
}
set corner [setting SIGNOFF_CORNER]
set vdd [setting SIGNOFF_VDD]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set work [setting SIGNOFF_DIR [file join $root build estimate $corner]]

# generator view of the selector's array
set params [selector::parameters $root]
set g [assora::resarray::geometry [dict get $params legs] [dict get $params fingers] [dict get $params side]]

# extracted figures
puts "estimate: simulating the extracted selector at $corner"
flush stdout
set channel 1.45
set measured [selector::measure $work $header $netlist $vdd $channel [llength [dict get $params legs]] [dict get $params side]]

# compare leg by leg
set rows {}
set cap_errors {}
set ron_errors {}
for {set code 0} {$code < [llength [dict get $params legs]]} {incr code} {
    set row [lindex [dict get $g rows] $code]
    set width [expr {[dict get $row fingers] * [dict get $row w] / 1000.0}]
    set ron [assora::resarray::ron $corner $width 0 $channel $vdd]
    set caps [assora::resarray::node_caps $g $corner $code $channel $vdd]
    set entry [dict create code $code ron_est $ron ron_ext [dict get $measured ron$code]]
    lappend ron_errors [selector::error_pct $ron [dict get $measured ron$code]]
    foreach node {B C} {
        set est [dict get $caps $node]
        set ext [dict get $measured c[string tolower $node]$code]
        dict set entry c${node}_est $est
        dict set entry c${node}_ext $ext
        lappend cap_errors [selector::error_pct $est $ext]
    }
    lappend rows $entry
}

# report
set report [selector::table $rows]
puts $report
set out [open [file join $work estimate.md] w]
puts $out $report
close $out
set out [open [file join $work estimate.txt] w]
foreach entry $rows {
    foreach {quantity est ext} {ron ron_est ron_ext cb cB_est cB_ext cc cC_est cC_ext} {
        set e [dict get $entry $est]
        set x [dict get $entry $ext]
        puts $out [format "%s %02b %.4g %.4g %.2f" $quantity [dict get $entry code] $e $x [selector::error_pct $e $x]]
    }
}
close $out
# wiring per signal net of every sample cell, from build/extracted
set samples {}
foreach script [lsort [glob [file join $root layout cells sample_*.tcl]]] {
    set cell [file rootname [file tail $script]]
    set estimate [wiring::sample_estimate $root $cell]
    set extracted [wiring::net_caps [file join $root build extracted $cell.spice] $cell]
    foreach row [wiring::compare $estimate $extracted] {
        lappend samples [list $cell {*}$row]
        lappend cap_errors [lindex $row 3]
    }
}
set out [open [file join $work samples.txt] w]
foreach row $samples {
    lassign $row cell net est ext err
    set line [format "%s %s %.3f %.3f %.2f" $cell $net $est $ext $err]
    puts $out $line
    puts "estimate: $line"
}
close $out

for {set code 0} {$code < [llength $rows]} {incr code} {
    set entry [lindex $rows $code]
    set name [format %02b $code]
    puts [format "ron_%s = %.1f" $name [dict get $entry ron_ext]]
    puts [format "cb_%s = %.3f" $name [dict get $entry cB_ext]]
    puts [format "cc_%s = %.3f" $name [dict get $entry cC_ext]]
}
puts [format "worst_pct = %.2f" [selector::worst $cap_errors]]
puts [format "ron_worst_pct = %.2f" [selector::worst $ron_errors]]
