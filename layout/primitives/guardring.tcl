# Guard ring generator
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] wiring.tcl]

namespace eval assora::guardring {
    # tap layer, tap contact, needs n-well
    # An iso ring is an n-tap ring whose n-well band sits on the edge of a deep n-well.
    variable kinds {
        ptap {psubdiff psc 0}
        ntap {nsubdiff nsc 1}
        iso  {nsubdiff nsc 1}
    }

    # smallest and default clearance per kind, nm
    # The n-well of an iso ring reaches 840 nm inside its tap, so 970 nm keeps it 130 nm
    # (diff/tap.11) from a p-tap at the enclosed box.
    variable clearances {ptap {300 500} ntap {300 500} iso {970 970}}
}

# ring geometry around box x1 y1 x2 y2 (nm) at the given clearance
proc assora::guardring::geometry {kind x1 y1 x2 y2 {clearance ""} {width 410}} {
    variable kinds
    variable clearances
    if {![dict exists $kinds $kind]} {
        error "guardring: unknown ring kind '$kind'"
    }
    lassign [dict get $clearances $kind] smallest default
    if {$clearance eq ""} {
        set clearance $default
    }
    foreach value [list $x1 $y1 $x2 $y2 $clearance $width] {
        if {![string is integer -strict $value]} {
            error "guardring: coordinates must be whole nm, got '$value'"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} { error "guardring: empty box" }
    if {$width < 410} { error "guardring: ring width $width nm is below 410 nm" }
    if {$clearance < $smallest} { error "guardring: clearance $clearance nm is below $smallest nm" }

    # snap outwards so the clearance never shrinks
    set width [assora::ongrid $width]
    set ix1 [expr {-[assora::ongrid [expr {$width + $clearance - $x1}]]}]
    set iy1 [expr {-[assora::ongrid [expr {$width + $clearance - $y1}]]}]
    set ix2 [assora::ongrid [expr {$x2 + $clearance}]]
    set iy2 [assora::ongrid [expr {$y2 + $clearance}]]
    set ox2 [expr {$ix2 + $width}]
    set oy2 [expr {$iy2 + $width}]
    set well [lindex [dict get $kinds $kind] 2]
    dict set r kind $kind
    dict set r width $width
    dict set r outer [list $ix1 $iy1 $ox2 $oy2]
    dict set r inner [list [expr {$ix1 + $width}] [expr {$iy1 + $width}] $ix2 $iy2]
    dict set r metal1 [list 60 [expr {$width - 60}]]
    set margin [expr {$well ? 180 : 0}]
    set bbox [list [expr {$ix1 - $margin}] [expr {$iy1 - $margin}] [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]]
    dict set r bbox $bbox

    # n-well band over the deep n-well edge: 400 nm outside it and 1030 nm inside (nwell.5a, nwell.7)
    if {$kind eq "iso"} {
        lassign $bbox bx1 by1 bx2 by2
        dict set r well_inner [list [expr {$ix1 + $width + 840}] [expr {$iy1 + $width + 840}] \
            [expr {$ix2 - 840}] [expr {$iy2 - 840}]]
        dict set r dnwell [list [expr {$bx1 + 400}] [expr {$by1 + 400}] [expr {$bx2 - 400}] [expr {$by2 - 400}]]
    }
    return $r
}

# one ring of a layer as four shapes, band from inset a to inset b across the ring width
proc assora::guardring::band_shapes {layer outer a b net} {
    lassign $outer x1 y1 x2 y2
    return [list \
        [list $layer [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}] $net] \
        [list $layer [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}] $net] \
        [list $layer [expr {$x1 + $a}] [expr {$y1 + $b}] [expr {$x1 + $b}] [expr {$y2 - $b}] $net] \
        [list $layer [expr {$x2 - $b}] [expr {$y1 + $b}] [expr {$x2 - $a}] [expr {$y2 - $b}] $net]]
}

# paint one ring of a layer, band from inset a to inset b across the ring width
proc assora::guardring::band {layer outer a b} {
    foreach shape [band_shapes $layer $outer $a $b ""] {
        assora::rect {*}[lrange $shape 0 4]
    }
}

# every drawn rectangle of the ring as {layer x1 y1 x2 y2 net}, in painting order
proc assora::guardring::shapes {r {net B}} {
    variable kinds
    lassign [dict get $kinds [dict get $r kind]] tap contact well
    set outer [dict get $r outer]
    set width [dict get $r width]

    # tap, contact, li, mcon and metal1 bands
    # Insets are taken from both edges, so a wide ring gets contacts across its whole width.
    set shapes {}
    foreach {layer inset} [list $tap 0 $contact 120 li 40 viali 120 metal1 60] {
        lappend shapes {*}[band_shapes $layer $outer $inset [expr {$width - $inset}] $net]
    }

    # n-well under an n-tap ring and everything it encloses; an iso ring's well is a band
    if {[dict get $r kind] eq "iso"} {
        set bbox [dict get $r bbox]
        lassign [dict get $r well_inner] wx1
        set depth [expr {$wx1 - [lindex $bbox 0]}]
        lappend shapes {*}[band_shapes nwell $bbox 0 $depth $net]
        lappend shapes [list dnwell {*}[dict get $r dnwell] $net]
    } elseif {$well} {
        lappend shapes [list nwell {*}[dict get $r bbox] $net]
    }
    return $shapes
}

# draw the ring in the current cell, return its geometry
proc assora::guardring::draw {kind x1 y1 x2 y2 {clearance ""} {width 410}} {
    set r [geometry $kind $x1 $y1 $x2 $y2 $clearance $width]
    foreach shape [shapes $r] {
        assora::rect {*}[lrange $shape 0 4]
    }
    return $r
}

# label a port on the metal1 band of the ring's left side
proc assora::guardring::pin {r name index} {
    lassign [dict get $r outer] x1 y1 x2 y2
    lassign [dict get $r metal1] inner outer
    assora::pin $name metal1 [expr {$x1 + $inner}] [expr {$y1 + $outer}] [expr {$x1 + $outer}] [expr {$y2 - $outer}] $index
}

# wiring capacitance in fF of the ring's net alone, as Magic extracts it
# A p-tap ring is the substrate itself, so on its own it has none.
proc assora::guardring::estimate {r {net B}} {
    set substrate [expr {[dict get $r kind] eq "ptap" ? $net : ""}]
    return [assora::wiring::totals [shapes $r $net] [list $net] $substrate]
}

# estimate of a ring from the draw arguments
proc assora::guardring::estimate_for {kind x1 y1 x2 y2 {clearance ""} {width 410}} {
    return [estimate [geometry $kind $x1 $y1 $x2 $y2 $clearance $width]]
}
