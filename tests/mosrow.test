# MOS row and guard ring tests
source layout/primitives/mosrow.tcl

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# fringe share within d nm for a decay of m per um, written out again for the hand calculations
proc fringe {m d} {
    expr {0.6366 * atan($m * $d / 1000.0)}
}

# isolated option: inputs
test_error mosrow_iso_garbled {
    assora::mosrow::geometry nfet_01v8_lvt 420 150 1 0 isolated
} "*isolation must be iso or left out*"
test_error mosrow_iso_pfet {
    assora::mosrow::geometry pfet_01v8 420 150 1 0 iso
} "*only an nfet row*pfet_01v8*"
test_error mosrow_iso_unknown_device {
    assora::mosrow::geometry nfet_05v0 420 150 1 0 iso
} "*unknown device 'nfet_05v0'*"
test_error mosrow_iso_missing_argument {
    assora::mosrow::estimate_for nfet_01v8_lvt 420 150 1
} "*wrong # args*"
test_error mosrow_ring_around_iso {
    assora::mosrow::estimate_in_ring nfet_01v8 420 150 1 0 iso
} "*ptap or ntap ring*"

# a row without the option keeps its old geometry
test mosrow_plain_unchanged {
    set g [assora::mosrow::geometry nfet_01v8_lvt 420 150 1 0]
    list [dict get $g bbox] [dict exists $g ring] [dict get $g isolation]
} {{0 -650 680 1420} 0 {}}

# isolated rings: p-tap body ring, n-well 130 nm out (diff/tap.11), deep n-well 1030 nm
# inside the n-well's inner edge and 400 nm inside its outer edge (nwell.5a, nwell.7)
set iso [assora::mosrow::geometry nfet_01v8_lvt 420 150 1 0 iso]
test mosrow_iso_body_ring { dict get $iso body inner } {-500 -1150 1180 1920}
test mosrow_iso_well_spacing {
    lassign [dict get $iso body outer] bx1 by1 bx2 by2
    lassign [dict get $iso ring well_inner] wx1 wy1 wx2 wy2
    list [expr {$bx1 - $wx1}] [expr {$by1 - $wy1}] [expr {$wx2 - $bx2}] [expr {$wy2 - $by2}]
} {130 130 130 130}
test mosrow_iso_deep_well {
    lassign [dict get $iso ring well_inner] wx1 wy1 wx2 wy2
    lassign [dict get $iso ring dnwell] dx1 dy1 dx2 dy2
    lassign [dict get $iso ring bbox] ox1 oy1 ox2 oy2
    list [expr {$wx1 - $dx1}] [expr {$dy2 - $wy2}] [expr {$dx1 - $ox1}] [expr {$oy2 - $dy2}]
} {1030 1030 400 400}
test mosrow_iso_bbox { expr {[dict get $iso bbox] eq [dict get $iso ring bbox]} }

# guard ring limits
test_error guardring_iso_clearance_past {
    assora::guardring::geometry iso 0 0 1000 1000 965
} "*clearance 965 nm is below 970 nm*"
test guardring_iso_clearance_limit {
    lindex [dict get [assora::guardring::geometry iso 0 0 1000 1000 970] inner] 0
} -970
test_error guardring_ptap_clearance_past {
    assora::guardring::geometry ptap 0 0 1000 1000 295
} "*below 300 nm*"
test guardring_default_clearance {
    dict get [assora::guardring::geometry ptap 0 0 1000 1000] inner
} {-500 -500 1500 1500}
test_error guardring_kind_garbled {
    assora::guardring::geometry dntap 0 0 1000 1000
} "*unknown ring kind 'dntap'*"

# ring estimates
test guardring_estimate_ptap { dict get [assora::guardring::estimate_for ptap 0 0 2000 1000] B } 0.0

# An n-tap ring alone: the n-well area, and every li and metal1 edge's perimeter less the
# fringe that lands on the ring's own tap and well, counted once per layer below the edge.
# Outer edges send the rest to the substrate; an inner edge is cut off by the opposite side.
test guardring_estimate_ntap_hand {
    set r [assora::guardring::geometry ntap 0 0 2000 1000]
    lassign [dict get $r outer] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    set li [expr {0.02 * 36.99}]
    set m1 [expr {0.02 * 25.78}]
    set area [expr {120 * ($w + 360) * ($h + 360) / 1e6}]

    # li at insets of 40 nm; inner edges end at the opposite band, 40 nm past its tap
    set li_out [expr {2 * ($w - 80 + $h - 80) / 1000.0 * (1 - [fringe $li 40] - [fringe $li 220])}]
    set li_in 0.0
    foreach {span across} [list [expr {$w - 740}] [expr {$h - 740}] [expr {$h - 740}] [expr {$w - 740}]] {
        set middle [expr {($span - 80) / 1000.0 \
            * ([fringe $li 40] + [fringe $li $across] - [fringe $li [expr {$across - 40}]])}]
        set corners [expr {80 / 1000.0 * [fringe $li $across]}]
        set li_in [expr {$li_in + 2 * ($middle + $corners)}]
    }

    # metal1 at insets of 60 nm, over li and the tap near both ends and along the corners
    set m1_out [expr {2 * ($w - 120 + $h - 120) / 1000.0 \
        * (1 - [fringe $m1 20] - [fringe $m1 60] - [fringe $m1 240])}]
    set m1_in 0.0
    foreach {span across} [list [expr {$w - 700}] [expr {$h - 700}] [expr {$h - 700}] [expr {$w - 700}]] {
        set far [fringe $m1 $across]
        set middle [expr {($span - 120) / 1000.0 * ([fringe $m1 20] + [fringe $m1 60] + 2 * $far \
            - [fringe $m1 [expr {$across - 60}]] - [fringe $m1 [expr {$across - 20}]])}]
        set over_li [expr {40 / 1000.0 * 2 * $far}]
        set over_tap [expr {80 / 1000.0 * ([fringe $m1 20] + 2 * $far - [fringe $m1 [expr {$across - 20}]])}]
        set m1_in [expr {$m1_in + 2 * ($middle + $over_li + $over_tap)}]
    }
    set hand [expr {($area + 40.70 * ($li_out - $li_in) + 40.57 * ($m1_out - $m1_in)) / 1000}]
    near [dict get [assora::guardring::estimate $r] B] $hand 1e-9
}

# row estimates
test_error mosrow_estimate_garbled {
    assora::mosrow::estimate_for nfet_01v8 4x0 150 1 0
} "*w must be a whole number, got '4x0'*"
test_error mosrow_estimate_ring_past {
    assora::mosrow::estimate_in_ring nfet_01v8 420 150 1 0 ptap 295
} "*clearance 295 nm is below 300 nm*"
test mosrow_estimate_nets {
    dict keys [assora::mosrow::estimate_for nfet_01v8_lvt 420 150 1 0 iso]
} {D G S B NW}

# Isolated 8-finger row, body to deep n-well ring: the p-well over the deep n-well inside the
# n-well ring, and the facing edges of the two rings (li, then metal1). Each edge sees the
# other ring's well, then its tap, then its li or metal1 across the 970 nm clearance. The
# corners are left out, so the hand calculation is held to 2 %.
puts "estimating the isolated 8-finger row"
flush stdout
test mosrow_estimate_iso_hand {
    set g [assora::mosrow::geometry nfet_01v8_lvt 5000 150 8 1 iso]
    lassign [dict get $g ring well_inner] wx1 wy1 wx2 wy2
    lassign [dict get $g body outer] bx1 by1 bx2 by2
    set junction [expr {120 * ($wx2 - $wx1) * ($wy2 - $wy1) / 1e6}]
    set li [expr {0.02 * 36.99}]
    set m1 [expr {0.02 * 25.78}]
    set li_tap [expr {0.02 * 55.3}]
    set m1_tap [expr {0.02 * 33.6}]
    set m1_li [expr {0.02 * 114.20}]
    set length_li [expr {2 * ($bx2 - $bx1 - 80 + $by2 - $by1 - 80) / 1000.0}]
    set length_m1 [expr {2 * ($bx2 - $bx1 - 120 + $by2 - $by1 - 120) / 1000.0}]
    set tap_li [expr {44.27 * ([fringe $li_tap 1050] - [fringe $li_tap 1010]) + 0.5 * 25.5 / (1.05 + 0.14)}]
    set body_li [expr {40.70 * ([fringe $li 1010] - [fringe $li 170]) + $tap_li}]
    set ring_li [expr {40.70 * ([fringe $li 1010] - [fringe $li 880]) + $tap_li}]
    set tap_m1 [expr {43.10 * ([fringe $m1_tap 1070] - [fringe $m1_tap 1030]) \
        + 59.50 * ([fringe $m1_li 1090] - [fringe $m1_li 1070]) + 0.5 * 44 / (1.09 + 0.25)}]
    set body_m1 [expr {40.57 * ([fringe $m1 1030] - [fringe $m1 190]) + $tap_m1}]
    set ring_m1 [expr {40.57 * ([fringe $m1 1030] - [fringe $m1 900]) + $tap_m1}]
    set hand [expr {($junction + $length_li * ($body_li + $ring_li) + $length_m1 * ($body_m1 + $ring_m1)) / 1000}]
    near [dict get [assora::mosrow::couplings $g] {B NW}] $hand 0.02
}

# sample parameter blocks: sourced outside Magic they stop before drawing
test mosrow_sample_parameters {
    set calls {}
    foreach path [lsort [glob layout/cells/sample_{nfet,lvt,pfet,ptap,ntap,iso}_*.tcl]] {
        unset -nocomplain estimate
        source $path
        lappend calls [lindex $estimate 0]
    }
    lsort -unique $calls
} {assora::mosrow::estimate_for assora::mosrow::estimate_in_ring}
test mosrow_sample_iso_min {
    source layout/cells/sample_iso_lvt_min.tcl
    set estimate
} {assora::mosrow::estimate_for nfet_01v8_lvt 420 150 1 0 iso}
