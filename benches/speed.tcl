# Generator speed against the kit's device generator
set root [file normalize [file join [file dirname [info script]] ..]]
foreach primitive [glob [file join $root layout primitives *.tcl]] {
    source $primitive
}

# Draw outside the repository, where nothing is saved.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] assora_speed]
file mkdir $scratch
cd $scratch
drc off
snap internal

# sixteen fingers as one matched pair
load speed_pair -silent
set start [::tcl::clock::microseconds]
assora::pair::draw speed_pair nfet_01v8 1000 150 8 abab
set pair_us [expr {[::tcl::clock::microseconds] - $start}]

# the same sixteen fingers one device at a time
load speed_kit -silent
set start [::tcl::clock::microseconds]
for {set k 0} {$k < 16} {incr k} {
    box values [expr {$k * 400}] 0 [expr {$k * 400}] 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 kit$k w 1 l 0.15 nf 1 m 1
}
set kit_us [expr {[::tcl::clock::microseconds] - $start}]

puts [format "speed: pair generator %.3f s for 16 fingers" [expr {$pair_us / 1e6}]]
puts [format "speed: kit device generator %.3f s for 16 devices" [expr {$kit_us / 1e6}]]
puts [format "speed: ratio %.1f" [expr {double($kit_us) / $pair_us}]]
quit -noprompt
