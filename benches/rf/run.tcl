# RF testbench run at one corner
source [file join [file dirname [info script]] bench.tcl]

set corner [rfbench::corner_from_env]
set work [spice::setting SIGNOFF_DIR]
set name [dict get $corner name]
file mkdir $work

# trim: bias code and gain code
set evaluate [list rfbench::evaluate $corner $work]
set result [trim::search $evaluate [list rfbench::safe $corner $work]]
set bias [dict get $result bias]
set gain [dict get $result gain]
puts [format "rf: chosen bias code %d (ratio %.3f), gain code %d after %d .ac runs" \
    $bias [dict get $result ratio] $gain [dict get $result runs]]
if {[dict get $result out_of_range]} {
    puts "rf: bias code $bias is out of range at $name"
}
set report [file join $work trim_codes.md]
file delete -force $report
trim::write_report $report $name $result
puts [trim::format_figures $result]

# S-parameters and centres at the chosen codes
set sp [rfbench::sparameters $corner $work $bias $gain]
set centres [dict create]
dict for {band entry} $sp {
    dict set centres $band [dict get $entry fc]
}
set nodes [rfbench::at_centres $corner $work $bias $gain $centres]

# kick at the chosen codes with ports terminated and open
set terminated [rfbench::kicks $corner $work $bias $gain nodes]
set open [rfbench::kicks $corner $work $bias $gain open]
set kick [tcl::mathfunc::max {*}[dict values $terminated] {*}[dict values $open]]

# kick and gamma_peak at every gain code
set unsafe {}
foreach other {0 1 2 3} {
    if {$other == $gain} {
        set worst_kick [tcl::mathfunc::max {*}[dict values $terminated]]
        set peak [rfbench::gamma $sp]
    } else {
        set worst_kick [tcl::mathfunc::max {*}[dict values [rfbench::kicks $corner $work $bias $other nodes]]]
        set peak [rfbench::gamma [rfbench::sparameters $corner $work $bias $other]]
    }
    set flag [expr {$worst_kick >= 0.1 || $peak >= 0}]
    if {$flag} {
        lappend unsafe $other
    }
    puts [format "kick_gain%d = %.4g" $other $worst_kick]
    puts [format "gamma_gain%d = %.3f" $other $peak]
    puts [format "unsafe_gain%d = %d" $other $flag]
}
puts "rf: unsafe gain codes at $name: [expr {[llength $unsafe] ? $unsafe : {none}}]"

# figures
set idd {}
dict for {band entry} $sp {
    set at [dict get $nodes $band]
    puts [format "fc_%s = %.4f" $band [expr {[dict get $entry fc] / 1e9}]]
    puts [format "s21_%s = %.3f" $band [dict get $entry s21]]
    puts [format "s11_%s = %.3f" $band [dict get $entry s11]]
    puts [format "s22_%s = %.3f" $band [dict get $entry s22]]
    puts [format "nf_%s = %.3f" $band [dict get $at nf]]
    puts [format "zA_%s = %.1f" $band [dict get $at za]]
    puts [format "follower_%s = %.3f" $band [dict get $at follower]]
    puts [format "s21gap_%s = %.4f" $band [expr {abs([dict get $entry s21] - [dict get $at s21])}]]
    puts [format "edge_%s = %d" $band [dict get $entry edge]]
    lappend idd [dict get $at idd]
    set shares [dict get $at shares]
    foreach device [lsort [dict keys $shares]] {
        puts [format "rf: noise share %s band %s %s %.4f" $name $band $device [dict get $shares $device]]
    }
}
puts [format "idd_max = %.4f" [expr {1e3 * [tcl::mathfunc::max {*}$idd]}]]
puts [format "idd_spread = %.4f" [rf::spread_pct $idd]]
puts [format "gamma_peak = %.3f" [rfbench::gamma $sp]]
puts [format "kick_ratio = %.4g" $kick]

# input P1dB of band 01
set compression [rfbench::compression $corner $work $bias $gain 01 [dict get $centres 01]]
foreach dbm [dict get $compression powers] gain_db [dict get $compression gains] {
    puts [format "rf: band 01 at %d dBm in: gain %.2f dB" $dbm $gain_db]
}
puts [format "ip1db_01 = %.2f" [dict get $compression p1db]]
