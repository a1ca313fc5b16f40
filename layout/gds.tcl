# Batch GDS write of one cell
set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(ASSORA_CELL)
path search +[file join $root build mag]
load $cell -silent
file mkdir [file join $root build gds]
gds write [file join $root build gds $cell.gds]
quit -noprompt
