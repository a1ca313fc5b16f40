# Selector estimate against the extracted selector, one test per corner and figure
set limit 10.0
foreach corner {tt ss_hot ff_cold} {
    puts "running the estimate bench at $corner"
    flush stdout
    set folder build/signoff/bandamp.sim.estimate/spec/estimate/$corner
    file delete -force $folder
    set failed [catch {exec signoff sim signoff/bandamp.toml estimate --corner $corner 2>@1} output]
    set table [file join $folder estimate.txt]
    foreach quantity {ron cb cc} {
        test estimate_selector_${corner}_$quantity {
            if {![file exists $table]} {
                error "no estimate table at $corner: [lindex [split $output \\n] end]"
            }
            set in [open $table]
            set lines [split [string trim [read $in]] \n]
            close $in
            set worst 0.0
            set seen 0
            foreach line $lines {
                if {[llength $line] != 5 || ![string is double -strict [lindex $line 4]]} {
                    error "garbled line in $table: $line"
                }
                if {[lindex $line 0] ne $quantity} continue
                incr seen
                set worst [expr {max($worst, abs([lindex $line 4]))}]
            }
            if {$seen != 4} {
                error "$quantity has $seen codes in $table, not 4"
            }
            if {$worst > $limit} {
                error "worst $quantity estimate error [format %.1f $worst] % at $corner is past the $limit % limit"
            }
            return 1
        }
    }
}
