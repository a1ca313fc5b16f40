# Two-to-four band decoder

# Draw one device of each kind as its own cell
load decoder_nfet -silent
set nrow [assora::mosrow::draw nfet_01v8 840 150 1 0]
load decoder_pfet -silent
set prow [assora::mosrow::draw pfet_01v8 1260 150 1 0]
load decoder -silent

# List the columns as gate net, drain net and role
# In each NAND the stack device sits on VSS and the output device on the stack.
set columns {
    {B1  B1N  inverter}
    {B0  B0N  inverter}
    {B1N mid0 stack}
    {B0N S0N  output}
    {B1N mid1 stack}
    {B0  S1N  output}
    {B1  mid2 stack}
    {B0N S2N  output}
    {B1  mid3 stack}
    {B0  S3N  output}
}
set tracks {B1 B0 B1N B0N}

# Set out the floor plan
set pitch [expr {[lindex [dict get $nrow diff] 2] + 270}]
set clearance 300
set ringwidth 410
set trackheight 260
set trackgap 140
set via 260
set nw [dict get $nrow w]
set pw [dict get $prow w]
lassign [dict get $nrow bbox] nbx1 nby1 nbx2 nby2
lassign [dict get $prow bbox] pbx1 pby1 pbx2 pby2
lassign [dict get $nrow gate_bar] ngy1 ngy2
lassign [dict get $prow gate_bar] pgy1 pgy2
lassign [dict get $nrow source_x] nsx1 nsx2
lassign [dict get $nrow drain_x] dx1 dx2
set left [expr {$clearance + $ringwidth}]
set nbase [expr {$clearance + $ringwidth - $nby1}]
set ntop [expr {$nbase + $ngy2 + 50}]
set last [expr {$left + ([llength $columns] - 1) * $pitch}]
set right [expr {$last + $dx2 + $clearance + $ringwidth}]

# Place the nfet row
set index 0
foreach column $columns {
    set x [expr {$left + $index * $pitch}]
    assora::place decoder_nfet n$index [expr {$x + $nbx1}] [expr {$nbase + $nby1}]
    incr index
}

# Ring the nfets with the p-tap guard
set ring [assora::guardring::draw ptap $left [expr {$nbase + $nby1}] [expr {$last + $dx2}] $ntop $clearance $ringwidth]
lassign [dict get $ring outer] rx1 ry1 rx2 ry2
lassign [dict get $ring metal1] rm1 rm2

# Stack the tracks above the ring
set ty [expr {$ry2 - $ringwidth + $rm2 + $trackgap}]
foreach net $tracks {
    dict set track $net [list $ty [expr {$ty + $trackheight}]]
    set ty [expr {$ty + $trackheight + $trackgap}]
}

# Place the pfet row upside down with its gates facing the tracks
set pgatevia [expr {($pgy1 + $pgy2) / 2 + $via / 2 + 30}]
set pbase [expr {$ty + $pgatevia}]
set index 0
foreach column $columns {
    set x [expr {$left + $index * $pitch}]
    assora::place decoder_pfet p$index [expr {$x + $pbx1}] [expr {$pbase - $pby2}] v
    incr index
}

# Draw the n-tap strip over the pfet sources and the n-well
set tapy1 [expr {$pbase + 300}]
set tapy2 [expr {$tapy1 + 410}]
set top [expr {$tapy2 + 180}]
assora::rect nwell 0 [expr {$pbase - $pw - 180}] $right $top
assora::rect nsubdiff 180 $tapy1 [expr {$right - 180}] $tapy2
assora::rect nsc 300 [expr {$tapy1 + 120}] [expr {$right - 300}] [expr {$tapy2 - 120}]
assora::rect li 260 [expr {$tapy1 + 40}] [expr {$right - 260}] [expr {$tapy2 - 40}]
assora::rect viali 300 [expr {$tapy1 + 120}] [expr {$right - 300}] [expr {$tapy2 - 120}]
assora::rect metal1 0 [expr {$tapy1 + 60}] $right [expr {$tapy2 - 60}]

# Wire each column
set ngy [expr {$nbase + ($ngy1 + $ngy2) / 2 - $via / 2}]
set pgy [expr {$pbase - ($pgy1 + $pgy2) / 2 - $via / 2}]
set gx2 [expr {$dx1 - 140}]
set gx1 [expr {$gx2 - $via}]
set index 0
foreach column $columns {
    lassign $column gate output role
    set x [expr {$left + $index * $pitch}]

    # Join both gates with a metal2 jumper
    # The jumper keeps exactly one metal2 space from the drain column, and every via
    # gets 30 nm more metal in one direction for via.5a.
    foreach y [list $ngy $pgy] {
        assora::rect metal1 [expr {$x + $gx1}] [expr {$y - 30}] [expr {$x + $gx2}] [expr {$y + $via + 30}]
        assora::rect via1 [expr {$x + $gx1}] $y [expr {$x + $gx2}] [expr {$y + $via}]
    }
    assora::rect metal2 [expr {$x + $gx1}] [expr {$ngy - 30}] [expr {$x + $gx2}] [expr {$pgy + $via + 30}]
    lassign [dict get $track $gate] ty1 ty2
    assora::rect via1 [expr {$x + $gx1}] $ty1 [expr {$x + $gx2}] $ty2

    # Tie the source to the ring or to the stack
    if {$role eq "output"} {
        assora::rect metal1 [expr {$x - $pitch + $dx2}] $nbase [expr {$x + $nsx1}] [expr {$nbase + $nw}]
    } else {
        assora::rect metal1 [expr {$x + $nsx1}] [expr {$ry1 + $rm1}] [expr {$x + $nsx2}] [expr {$nbase + $nby1}]
    }

    # Carry the drain across the ring and the tracks
    if {$role ne "stack"} {
        assora::rect metal2 [expr {$x + $dx1}] [expr {$nbase + $nw}] [expr {$x + $dx2}] [expr {$pbase - $pw}]
    }
    if {$role eq "inverter"} {
        lassign [dict get $track $output] ty1 ty2
        assora::rect via1 [expr {$x + $dx1}] $ty1 [expr {$x + $dx2}] $ty2
    }

    # Join the NAND pfet drains above the row
    if {$role eq "output"} {
        set xa [expr {$x - $pitch}]
        assora::rect metal2 [expr {$xa + $dx1}] [expr {$pbase - 400}] [expr {$xa + $dx2}] [expr {$pbase + 500}]
        assora::rect metal2 [expr {$x + $dx1}] [expr {$pbase - 400}] [expr {$x + $dx2}] [expr {$pbase + 500}]
        assora::rect metal2 [expr {$xa + $dx1}] [expr {$pbase + 100}] [expr {$x + $dx2}] [expr {$pbase + 500}]
        assora::rect metal2 [expr {$x + $dx2 - 400}] [expr {$pbase + 500}] [expr {$x + $dx2}] $top
        dict set outputs $output [list [expr {$x + $dx2 - 400}] [expr {$top - 400}] [expr {$x + $dx2}] $top]
    }
    incr index
}

# Run each track between its end vias
foreach net $tracks {
    set xs {}
    set index 0
    foreach column $columns {
        lassign $column gate output role
        set x [expr {$left + $index * $pitch}]
        if {$gate eq $net} { lappend xs [expr {$x + $gx1}] [expr {$x + $gx2}] }
        if {$output eq $net} { lappend xs [expr {$x + $dx1}] [expr {$x + $dx2}] }
        incr index
    }
    set xs [lsort -integer $xs]
    set x1 [expr {[lindex $xs 0] - 30}]
    if {$net in {B1 B0}} { set x1 0 }
    lassign [dict get $track $net] ty1 ty2
    assora::rect metal1 $x1 $ty1 [expr {[lindex $xs end] + 30}] $ty2
}

# Label the ports
set order {B1 B0 S0N S1N S2N S3N VDD VSS}
foreach net {B1 B0} {
    lassign [dict get $track $net] ty1 ty2
    assora::pin $net metal1 0 $ty1 600 $ty2 [expr {[lsearch $order $net] + 1}]
}
foreach net {S0N S1N S2N S3N} {
    assora::pin $net metal2 {*}[dict get $outputs $net] [expr {[lsearch $order $net] + 1}]
}
assora::pin VDD metal1 0 [expr {$tapy1 + 60}] $right [expr {$tapy2 - 60}] 7
assora::pin VSS metal1 [expr {$rx1 + $rm1}] [expr {$ry1 + $rm1}] [expr {$rx2 - $rm1}] [expr {$ry1 + $rm2}] 8
