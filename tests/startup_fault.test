# Start-up fault tests
#
# signoff runs a planted fault against binding rows only, and the startup row
# is a stretch row, so these tests run the start-up bench on a copy of the
# reference with the fault's patch, directly through ngspice at tt.
source lib/spice.tcl
set work [file normalize build/test/startup_fault]
file delete -force $work
file mkdir $work

# netlist the reference from a copy of the schematics, patched or not
proc netlist {name patch} {
    global work
    set copy [file join $work $name]
    file mkdir $copy
    file copy xschem [file join $copy xschem]
    if {$patch ne ""} {
        exec patch -p1 --batch --forward -d $copy < $patch
    }
    exec xschem --rcfile [file join $copy xschem xschemrc] -q -x -n -s \
        --tcl {set top_is_subckt 1; set lvs_netlist 1} -o $copy [file join $copy xschem reference.sch] 2>@1
    return [file join $copy reference.spice]
}

# run the start-up deck on one netlist at tt and return the post script's output
proc startup_run {name netlist} {
    global work env
    set folder [file join $work $name run]
    file mkdir $folder
    set header [file join $folder header.spice]
    set out [open $header w]
    puts $out [spice::corner_header tt nom nom]
    close $out
    set in [open benches/startup.sp]
    set body [lrange [split [read $in] \n] 1 end]
    close $in
    set deck [join [list "* start-up bench on $name" ".include $header" ".param vdd=1.8" ".temp 27" \
        ".include $netlist" {*}$body] \n]
    puts "running the start-up bench on the $name reference"
    flush stdout
    spice::run $folder startup $deck
    set env(SIGNOFF_DIR) $folder
    return [exec tclsh benches/startup.tcl]
}

# the clean reference settles by the end of the ramp
set clean [startup_run clean [netlist clean ""]]
test startup_fault_clean_settles { expr {[regexp {settle_us = ([0-9.]+)} $clean -> value] && $value <= 10} }

# without its start-up device the core stays at zero and fails the 10 us row
set faulted [startup_run faulted [netlist faulted tests/faults/startup_removed.patch]]
test startup_fault_patch_removes_mst {
    set in [open [file join $work faulted reference.spice]]
    set text [read $in]
    close $in
    list [regexp {\nXMST } $text] [regexp {\nXMSU } $text]
} {0 1}
test startup_fault_fails_row { expr {[regexp {settle_us = ([0-9.]+)} $faulted -> value] && $value > 10} }
