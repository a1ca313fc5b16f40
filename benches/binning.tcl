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

# read the MOS sizes of one netlist as {model W L nf}
proc binning::parse_netlist {path} {
    if {![file isfile $path]} {
        error "binning: netlist $path not found"
    }
    set in [open $path]
    set text [read $in]
    close $in

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set sizes {}
    set number {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line $lines {
        if {![regexp -nocase {^\s*[xm]} $line]} continue
        if {![regexp -nocase {sky130_fd_pr__\w*[np]fet\w*} $line]} continue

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
        if {![dict exists $parameters nf]} {
            dict set parameters nf 1
        }
        foreach key {w l nf} {
            if {![dict exists $parameters $key]} {
                error "binning: MOS line in $path has no [string toupper $key]: $line"
            }
            set value [dict get $parameters $key]
            if {![regexp $number $value] || $value <= 0} {
                error "binning: garbled [string toupper $key] '$value' in $path: $line"
            }
        }
        set nf [dict get $parameters nf]
        if {![string is integer -strict $nf]} {
            error "binning: nf '$nf' is not a whole number in $path: $line"
        }
        lappend sizes [list [string tolower $model] \
            [expr {double([dict get $parameters w])}] \
            [expr {double([dict get $parameters l])}] [expr {int($nf)}]]
    }
    return $sizes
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
proc binning::deck {section sizes} {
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
proc binning::format_row {row} {
    lassign $row size section bias nf separate difference
    format "%-34s %-3s %-4s %12.5e %12.5e %9.4f" [size_name $size] $section $bias $nf $separate $difference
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

    set sizes [sample_sizes [file join $root xschem samples]]
    puts "binning: [llength $sizes] sizes, corners $sections, working in $work"
    puts [format "%-34s %-3s %-4s %12s %12s %9s" size cor bias i_nf i_sep diff_pct]
    flush stdout

    # simulate one corner a run
    set rows {}
    foreach section $sections {
        set output [spice::run $work binning_$section [deck $section $sizes]]
        foreach row [rows $output $section $sizes] {
            puts [format_row $row]
            lappend rows $row
        }
        flush stdout
    }

    write_report [file join $work report.txt] $rows
    set worst [worst $rows]
    puts "binning: worst at [size_name [lindex $worst 0]] [lindex $worst 1] [lindex $worst 2]"
    puts "worst_pct = [format %.4f [expr {abs([lindex $worst end])}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {binning::main} message]} {
        puts stderr "binning: FAILED: $message"
        exit 1
    }
}
