# Guard ring check on every cell that draws a pair or a mirror
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# cells whose scripts call the pair or mirror generator
set cells {}
foreach script [lsort [glob layout/cells/*.tcl]] {
    set in [open $script]
    set text [read $in]
    close $in
    if {[regexp {assora::(pair|mirror)::draw} $text]} {
        lappend cells [file rootname [file tail $script]]
    }
}
test guardring_cells_found { expr {[llength $cells] > 0} }

foreach cell $cells {
    puts "checking the guard rings of $cell"
    flush stdout
    test guardring_cell_$cell {
        set gds build/gds/$cell.gds
        if {![file exists $gds]} {
            error "$gds is not built"
        }
        if {[catch {exec $python checks/guardring.py $gds $cell 2>@1} output]} {
            error [lindex [split [string trim $output] \n] end]
        }
        return 1
    }
}
