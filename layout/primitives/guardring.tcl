# Guard ring generator
source [file join [file dirname [info script]] draw.tcl]

namespace eval assora::guardring {
    # tap layer, tap contact, needs n-well
    variable kinds {
        ptap {psubdiff psc 0}
        ntap {nsubdiff nsc 1}
    }
}

# ring geometry around box x1 y1 x2 y2 (nm) at the given clearance
proc assora::guardring::geometry {kind x1 y1 x2 y2 {clearance 500} {width 410}} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "guardring: unknown ring kind '$kind'"
    }
    foreach value [list $x1 $y1 $x2 $y2 $clearance $width] {
        if {![string is integer -strict $value]} {
            error "guardring: coordinates must be whole nm, got '$value'"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} { error "guardring: empty box" }
    if {$width < 410} { error "guardring: ring width $width nm is below 410 nm" }
    if {$clearance < 300} { error "guardring: clearance $clearance nm is below 300 nm" }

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
    set margin [expr {$well ? 180 : 0}]
    dict set r bbox [list [expr {$ix1 - $margin}] [expr {$iy1 - $margin}] [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]]
    return $r
}

# paint one ring of a layer, band from inset a to inset b across the ring width
proc assora::guardring::band {layer outer a b} {
    lassign $outer x1 y1 x2 y2
    assora::rect $layer [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}]
    assora::rect $layer [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}]
    assora::rect $layer [expr {$x1 + $a}] [expr {$y1 + $b}] [expr {$x1 + $b}] [expr {$y2 - $b}]
    assora::rect $layer [expr {$x2 - $b}] [expr {$y1 + $b}] [expr {$x2 - $a}] [expr {$y2 - $b}]
}

# draw the ring in the current cell, return its geometry
proc assora::guardring::draw {kind x1 y1 x2 y2 {clearance 500} {width 410}} {
    variable kinds
    set r [geometry $kind $x1 $y1 $x2 $y2 $clearance $width]
    lassign [dict get $kinds $kind] tap contact well
    set outer [dict get $r outer]
    set width [dict get $r width]

    # tap, contact, li, mcon and metal1 bands
    # Insets are taken from both edges, so a wide ring gets contacts across its whole width.
    band $tap $outer 0 $width
    band $contact $outer 120 [expr {$width - 120}]
    band li $outer 40 [expr {$width - 40}]
    band viali $outer 120 [expr {$width - 120}]
    band metal1 $outer 60 [expr {$width - 60}]
    dict set r metal1 [list 60 [expr {$width - 60}]]

    # n-well under an n-tap ring and everything it encloses
    if {$well} {
        lassign [dict get $r bbox] bx1 by1 bx2 by2
        assora::rect nwell $bx1 $by1 $bx2 $by2
    }
    return $r
}
