# Batch build of one cell
set root [file normalize [file join [file dirname [info script]] ..]]
foreach primitive [glob [file join $root layout primitives *.tcl]] {
    source $primitive
}
set cell $env(ASSORA_CELL)
set out [file join $root build mag]
file mkdir $out
path search +$out
drc off
snap internal
source [file join $root layout cells $cell.tcl]
foreach name [cellname list allcells] {
    if {$name ne "(UNNAMED)"} {
        load $name -silent
        save [file join $out $name]
    }
}
puts "built $cell"
quit -noprompt
