# Batch build of one cell
set root [file normalize [file join [file dirname [info script]] ..]]
foreach primitive [glob [file join $root layout primitives *.tcl]] {
    source $primitive
}
set cell $env(ASSORA_CELL)
set out [file join $root build mag]
file mkdir $out

# Keep build/mag off the search path, so that every cell starts empty in memory
# and a rebuild never draws over the copy that an earlier build saved.
drc off
snap internal
source [file join $root layout cells $cell.tcl]
# save from inside build/mag, so that no use line carries a folder
cd $out
foreach name [cellname list allcells] {
    if {$name ne "(UNNAMED)"} {
        load $name -silent
        save $name
    }
}
puts "built $cell"
quit -noprompt
