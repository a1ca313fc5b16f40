# Finger binning bench
source [file join [file dirname [info script]] .. lib spice.tcl]

namespace eval binning {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sections {tt ss ff sf fs}
    variable temp 27
    variable limit 2.0

    # Gate and drain voltages are given for an nfet and negated for a pfet.
    variable biases {
        sat {1.8 1.8}
        lin {1.8 0.1}
        mid {0.9 0.9}
    }
}

# read a netlist with continuation lines joined
proc binning::read_lines {path} {
    if {![file isfile $path]} {
        error "binning: netlist $path not found"
    }
    set in [open $path]
    set text [read $in]
    close $in

    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# split one MOS instance into a dict, or return nothing for another line
proc binning::mos_line {line path} {
    if {![regexp -nocase {^\s*[xm]} $line]} {
        return {}
    }
    if {![regexp -nocase {sky130_fd_pr__\w*[np]fet\w*} $line]} {
        return {}
    }

    # split the instance into nodes, model and parameters
    set head $line
    set parameters [dict create]
    if {[regexp -indices {\s[A-Za-z_]\w*\s*=} $line where]} {
        set head [string range $line 0 [lindex $where 0]]
        set tail [string range $line [lindex $where 0] end]
        foreach {- key value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^\}]*\}|"[^"]*"|[^\s=]+)} $tail] {
            dict set parameters [string tolower $key] $value
        }
    }
    set words [regexp -all -inline {\S+} $head]
    set model [lindex $words end]
    if {[llength $words] != 6 || ![regexp {^sky130_fd_pr__\w*[np]fet\w*$} $model]} {
        error "binning: garbled MOS line in $path: $line"
    }

    # check the size
    set number {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach key {nf m} {
        if {![dict exists $parameters $key]} {
            dict set parameters $key 1
        }
    }
    foreach key {w l nf m} {
        if {![dict exists $parameters $key]} {
            error "binning: MOS line in $path has no [string toupper $key]: $line"
        }
        set value [dict get $parameters $key]
        if {![regexp $number $value] || $value <= 0} {
            error "binning: garbled [string toupper $key] '$value' in $path: $line"
        }
    }
    foreach key {nf m} {
        set value [dict get $parameters $key]
        if {![string is integer -strict $value]} {
            error "binning: $key '$value' is not a whole number in $path: $line"
        }
    }
    return [dict create name [lindex $words 0] nodes [lrange $words 1 4] \
        model [string tolower $model] \
        w [expr {double([dict get $parameters w])}] \
        l [expr {double([dict get $parameters l])}] \
        nf [expr {int([dict get $parameters nf])}] \
        m [expr {int([dict get $parameters m])}]]
}

# read the MOS sizes of one netlist as {model W L nf}
proc binning::parse_netlist {path} {
    set sizes {}
    foreach line [read_lines $path] {
        set device [mos_line $line $path]
        if {$device eq ""} continue
        lappend sizes [list [dict get $device model] [dict get $device w] \
            [dict get $device l] [dict get $device nf]]
    }
    return $sizes
}

# read the one flat cell of an extracted netlist
proc binning::parse_extracted {path} {
    set cells [dict create]
    set open ""
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # open and close subcircuits
        if {$first eq ".subckt"} {
            if {$open ne ""} {
                error "binning: .subckt [lindex $words 1] inside $open in $path"
            }
            set open [lindex $words 1]
            set ports [lrange $words 2 end]
            if {$open eq "" || [string match *=* $ports] || [dict exists $cells $open]} {
                error "binning: garbled .subckt line in $path: $line"
            }
            dict set cells $open [dict create ports $ports fingers {} dummies {} calls {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$open eq ""} {
                error "binning: .ends outside a subcircuit in $path"
            }
            set open ""
            continue
        }
        if {$open eq ""} continue

        # sort devices into fingers and dummies
        # A device with its gate on its drain or source, or with drain and
        # source joined, is a dummy and adds no width.
        set device [mos_line $line $path]
        if {$device ne ""} {
            lassign [string tolower [dict get $device nodes]] drain gate source
            if {$drain ne $source && $gate ne $drain && $gate ne $source} {
                dict update cells $open cell {dict lappend cell fingers $device}
            } else {
                dict update cells $open cell {dict lappend cell dummies $device}
            }
            continue
        }
        if {[string match x* $first]} {
            set head $line
            if {[regexp -indices {\s[A-Za-z_]\w*\s*=} $line where]} {
                set head [string range $line 0 [lindex $where 0]]
            }
            set called [lindex [regexp -all -inline {\S+} $head] end]
            dict update cells $open cell {dict lappend cell calls $called}
        }
    }
    if {$open ne ""} {
        error "binning: .subckt $open in $path has no .ends"
    }
    if {[dict size $cells] == 0} {
        error "binning: no .subckt in extracted netlist $path"
    }

    # find the top cell
    set called {}
    dict for {name cell} $cells {
        lappend called {*}[dict get $cell calls]
    }
    set tops {}
    foreach name [dict keys $cells] {
        if {$name ni $called} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        error "binning: $path holds [llength $tops] top cells ([join $tops {, }]), expected one"
    }
    set name [lindex $tops 0]
    set cell [dict get $cells $name]
    foreach call [dict get $cell calls] {
        if {[dict exists $cells $call]} {
            error "binning: extracted cell $name instantiates $call, and only a flat cell can be compared"
        }
    }

    # check the ports and fingers
    set ports [dict get $cell ports]
    if {[lsort [string toupper $ports]] ne {B D G S}} {
        error "binning: extracted cell $name has ports '$ports', expected D G S B"
    }
    if {[llength [dict get $cell fingers]] == 0} {
        error "binning: extracted cell $name in $path has no MOS finger"
    }
    return [dict create name $name path [file normalize $path] ports $ports \
        fingers [dict get $cell fingers] dummies [dict get $cell dummies]]
}

# match an extracted cell to its schematic size
proc binning::extracted_cell {path samples} {
    set cell [parse_extracted $path]
    set name [dict get $cell name]
    set schematic [file join $samples $name.spice]
    if {![file isfile $schematic]} {
        error "binning: schematic $schematic of extracted cell $name not found"
    }
    set sizes [parse_netlist $schematic]
    if {[llength $sizes] != 1} {
        error "binning: schematic $schematic holds [llength $sizes] MOS devices, expected one"
    }
    set size [lindex $sizes 0]
    lassign $size model w l nf

    # check every finger against the schematic
    set total 0.0
    foreach finger [dict get $cell fingers] {
        if {[dict get $finger model] ne $model} {
            error "binning: finger [dict get $finger name] of $name is [dict get $finger model], schematic is $model"
        }
        if {abs([dict get $finger l] - $l) > 1e-6 * $l} {
            error "binning: finger [dict get $finger name] of $name has L=[dict get $finger l], schematic L=$l"
        }
        set total [expr {$total + [dict get $finger w] * [dict get $finger m]}]
    }
    if {abs($total - $w) > 1e-6 * $w} {
        error "binning: extracted fingers of $name total W=[format %g $total], schematic W=[format %g $w]"
    }
    dict set cell size $size
    dict set cell width $total
    return $cell
}

# collect distinct sample sizes
proc binning::sample_sizes {folder} {
    if {![file isdirectory $folder]} {
        error "binning: samples folder $folder not found"
    }
    set paths [lsort [glob -nocomplain -directory $folder sample_*.spice]]
    if {[llength $paths] == 0} {
        error "binning: no sample_*.spice netlist in $folder"
    }
    set sizes {}
    foreach path $paths {
        lappend sizes {*}[parse_netlist $path]
    }
    if {[llength $sizes] == 0} {
        error "binning: no MOS device in the sample netlists of $folder"
    }
    set sizes [lsort -unique $sizes]
    foreach {index kind} {3 -integer 2 -real 1 -real 0 -ascii} {
        set sizes [lsort -index $index $kind $sizes]
    }
    return $sizes
}

# name a size
proc binning::size_name {size} {
    lassign $size model w l nf
    regsub {^sky130_fd_pr__} $model {} short
    return [format %s_%g_%g_%d $short $w $l $nf]
}

# write one corner's deck
proc binning::deck {section sizes {cell {}}} {
    variable biases
    variable temp
    set lines [list "* finger binning $section" \
        ".lib \"[spice::kit_library]\" $section" ".temp $temp"]
    set vectors {}
    set index 0
    foreach size $sizes {
        incr index
        lassign $size model w l nf
        set sign [expr {[regexp {pfet} $model] ? -1 : 1}]
        set finger [format %.10g [expr {$w / $nf}]]
        lappend lines "" "* [size_name $size]"
        foreach {bias voltages} $biases {
            lassign $voltages vgs vds
            set tag ${index}_$bias
            set gate [format %g [expr {$sign * $vgs}]]
            set drain [format %g [expr {$sign * $vds}]]
            lappend lines "vg_$tag g_$tag 0 $gate" \
                "vn_$tag n_$tag 0 $drain" \
                "xn_$tag n_$tag g_$tag 0 0 $model W=[format %.10g $w] L=[format %.10g $l] nf=$nf" \
                "vs_$tag s_$tag 0 $drain"
            for {set k 1} {$k <= $nf} {incr k} {
                lappend lines "xs_${tag}_$k s_$tag g_$tag 0 0 $model W=$finger L=[format %.10g $l] nf=1"
            }
            lappend vectors i_nf_$tag vn_$tag i_sep_$tag vs_$tag
        }
    }

    # add the extracted cell and its nf form
    if {[dict size $cell] > 0} {
        set name [dict get $cell name]
        lassign [dict get $cell size] model w l nf
        set sign [expr {[regexp {pfet} $model] ? -1 : 1}]
        lappend lines "" "* extracted $name" ".include \"[dict get $cell path]\""
        foreach {bias voltages} $biases {
            lassign $voltages vgs vds
            set tag c_$bias
            set gate [format %g [expr {$sign * $vgs}]]
            set drain [format %g [expr {$sign * $vds}]]
            set map [dict create D e_$tag G g_$tag S 0 B 0]
            set nodes [lmap port [string toupper [dict get $cell ports]] {dict get $map $port}]
            lappend lines "vg_$tag g_$tag 0 $gate" \
                "vn_$tag n_$tag 0 $drain" \
                "xn_$tag n_$tag g_$tag 0 0 $model W=[format %.10g $w] L=[format %.10g $l] nf=$nf" \
                "ve_$tag e_$tag 0 $drain" \
                "xe_$tag $nodes $name"
            lappend vectors i_nf_$tag vn_$tag i_ext_$bias ve_$tag
        }
    }

    # The kit init skips the BSIM4 parameter check, so turn it back on to
    # have a model abort stop the run instead of passing unseen.
    lappend lines "" ".control" "unset ng_nomodcheck" "op"
    foreach {vector source} $vectors {
        lappend lines "let $vector = -i($source)"
    }
    foreach {vector source} $vectors {
        lappend lines "print $vector"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# compare nf form to separate fingers
proc binning::difference {nf separate} {
    foreach value [list $nf $separate] {
        if {![string is double -strict $value]} {
            error "binning: current '$value' is not a number"
        }
    }
    if {$separate == 0} {
        error "binning: separate-finger current is zero"
    }
    return [expr {100.0 * ($nf - $separate) / $separate}]
}

# read one run's rows
proc binning::rows {output section sizes} {
    variable biases
    set figures [spice::figures $output]
    set rows {}
    set index 0
    foreach size $sizes {
        incr index
        foreach {bias voltages} $biases {
            set nf [spice::figure $figures i_nf_${index}_$bias]
            set separate [spice::figure $figures i_sep_${index}_$bias]
            lappend rows [list $size $section $bias $nf $separate [difference $nf $separate]]
        }
    }
    return $rows
}

# read one run's rows for the extracted cell
proc binning::cell_rows {output section cell} {
    variable biases
    set figures [spice::figures $output]
    set rows {}
    foreach {bias voltages} $biases {
        set nf [spice::figure $figures i_nf_c_$bias]
        set extracted [spice::figure $figures i_ext_$bias]
        lappend rows [list [dict get $cell size] $section $bias $nf $extracted [difference $nf $extracted]]
    }
    return $rows
}

# pick the largest magnitude
proc binning::worst {rows} {
    if {[llength $rows] == 0} {
        error "binning: no result to judge"
    }
    set worst [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row end]) > abs([lindex $worst end])} {
            set worst $row
        }
    }
    return $worst
}

# name the worst of the sizes and the extracted cell
proc binning::overall {rows cell_rows name} {
    set worst [worst $rows]
    set place [size_name [lindex $worst 0]]
    if {[llength $cell_rows] > 0} {
        set cell_worst [worst $cell_rows]
        if {abs([lindex $cell_worst end]) > abs([lindex $worst end])} {
            set worst $cell_worst
            set place "extracted $name"
        }
    }
    return [list $place [lindex $worst 1] [lindex $worst 2] [lindex $worst end]]
}

# judge against the limit
proc binning::within {difference} {
    variable limit
    if {![string is double -strict $difference]} {
        error "binning: difference '$difference' is not a number"
    }
    return [expr {abs($difference) <= $limit}]
}

# pick the worst of every size
proc binning::per_size {rows} {
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [lindex $row 0] $row
    }
    set result {}
    dict for {size group} $groups {
        lassign [worst $group] - section bias - - difference
        lappend result [list [size_name $size] $size $section $bias $difference]
    }
    return $result
}

# write the per-size report
proc binning::write_report {path rows} {
    variable limit
    set out [open $path w]
    puts $out "# size model W L nf worst_pct corner bias (limit $limit %)"
    foreach entry [per_size $rows] {
        lassign $entry name size section bias difference
        lassign $size model w l nf
        puts $out [list $name $model [format %g $w] [format %g $l] $nf \
            [format %.4f [expr {abs($difference)}]] $section $bias]
    }
    close $out
}

# format a table line
proc binning::format_row {row {name ""}} {
    lassign $row size section bias nf separate difference
    if {$name eq ""} {
        set name [size_name $size]
    }
    format "%-34s %-3s %-4s %12.5e %12.5e %9.4f" $name $section $bias $nf $separate $difference
}

# simulate one corner a run
proc binning::measure {work sections sizes {cell {}}} {
    set rows {}
    set cell_rows {}
    foreach section $sections {
        set output [spice::run $work binning_$section [deck $section $sizes $cell]]
        foreach row [rows $output $section $sizes] {
            puts [format_row $row]
            lappend rows $row
        }
        if {[dict size $cell] > 0} {
            lappend cell_rows {*}[cell_rows $output $section $cell]
        }
        flush stdout
    }
    return [list $rows $cell_rows]
}

proc binning::main {} {
    variable root
    variable sections
    global env

    # pick the working folder
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build binning]
    }
    file mkdir $work
    file delete -force [file join $work report.txt]

    # read the extracted cell under signoff
    # The decks take each section from the kit library, not SIGNOFF_HEADER,
    # because the bench sweeps the five sections itself.
    set samples [file join $root xschem samples]
    set cell {}
    if {[info exists env(SIGNOFF_NETLIST)]} {
        if {$env(SIGNOFF_NETLIST) eq ""} {
            error "SIGNOFF_NETLIST is set but empty"
        }
        set cell [extracted_cell $env(SIGNOFF_NETLIST) $samples]
        puts [format "binning: extracted %s has %d fingers of W=%g total and %d dummies, against %s" \
            [dict get $cell name] [llength [dict get $cell fingers]] [dict get $cell width] \
            [llength [dict get $cell dummies]] [size_name [dict get $cell size]]]
    }

    set sizes [sample_sizes $samples]
    puts "binning: [llength $sizes] sizes, corners $sections, working in $work"
    puts [format "%-34s %-3s %-4s %12s %12s %9s" size cor bias i_nf i_sep diff_pct]
    flush stdout

    lassign [measure $work $sections $sizes $cell] rows cell_rows
    write_report [file join $work report.txt] $rows

    # print the extracted table
    set name ""
    if {[dict size $cell] > 0} {
        set name [dict get $cell name]
        puts "binning: extracted $name against the nf form of [size_name [dict get $cell size]]"
        puts [format "%-34s %-3s %-4s %12s %12s %9s" cell cor bias i_nf i_ext diff_pct]
        foreach row $cell_rows {
            puts [format_row $row $name]
        }
    }

    lassign [overall $rows $cell_rows $name] place section bias difference
    puts "binning: worst at $place $section $bias"
    puts "worst_pct = [format %.4f [expr {abs($difference)}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {binning::main} message]} {
        puts stderr "binning: FAILED: $message"
        exit 1
    }
}
