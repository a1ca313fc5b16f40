# Sample wiring estimates against build/extracted, one test per cell and net
source benches/wiring.tcl
set limit 10.0
set root [pwd]

foreach script [lsort [glob layout/cells/sample_*.tcl]] {
    set cell [file rootname [file tail $script]]
    puts "comparing the estimate of $cell"
    flush stdout
    set failed [catch {
        wiring::compare [wiring::sample_estimate $root $cell] \
            [wiring::net_caps build/extracted/$cell.spice $cell]
    } rows]
    if {$failed} {
        test estimate_${cell} [list error $rows]
        continue
    }
    foreach row $rows {
        lassign $row net est ext err
        test estimate_${cell}_$net {
            if {abs($err) > $limit} {
                error [format "estimate %.3f fF against %.3f fF extracted, %+.1f %%" $est $ext $err]
            }
            return 1
        }
    }
}

# the comparison itself
set cases tests/cases/wiring
test wiring_net_caps_sum {
    set caps [wiring::net_caps $cases/two_nets.spice two_nets]
    list [format %.3f [dict get $caps A]] [format %.3f [dict get $caps B]]
} {3.000 2.000}
test_error wiring_net_caps_missing { wiring::net_caps $cases/no_such.spice two_nets } "*not found*"
test_error wiring_net_caps_garbled { wiring::net_caps $cases/garbled.spice two_nets } "*garbled*"
test_error wiring_net_caps_other_cell { wiring::net_caps $cases/two_nets.spice other } "*no subcircuit*"
test wiring_compare_error { format %.3f [lindex [wiring::compare {A 3.3} {A 3.0}] 0 3] } 10.000
test_error wiring_compare_missing_net { wiring::compare {C 1.0} {A 3.0} } "*not in the extracted*"
test_error wiring_compare_empty { wiring::compare {} {A 3.0} } "*names no net*"
test_error wiring_sample_no_script { wiring::sample_estimate $root no_such_cell } "*no cell script*"
