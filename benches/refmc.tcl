# Reference Monte Carlo figures
source [file join [file dirname [info script]] .. lib spice.tcl]
source [file join [file dirname [info script]] .. lib rf.tcl]

namespace eval refmc {
    # The bias code that the trim routine chose at tt, and the I3R at tt that
    # each extreme corner needs: the nominal tt current of the code chosen
    # there (ss_hot 29, ff_cold 2, trim/codes.md; nominal currents from refmc
    # at tt without mismatch).
    #   corner   I3R (uA)  code
    variable trim {
        tt       -         11
        ss_hot   42.808    -
        ff_cold  12.620    -
    }

    variable top 31
    variable lowest_in_range 1
    variable highest_in_range 30
    variable output refmc.txt
    variable legs {icg ig2 ibs ip1 isf}
}

proc refmc::positive {value} {
    expr {[string is double -strict $value] && $value > 0 && $value < Inf}
}

# typical corner and code, and the needed currents in amperes by corner
proc refmc::inputs {table} {
    variable top
    if {[llength $table] % 3 != 0} {
        error "trim table is not rows of corner, current and code"
    }
    set typical {}
    set needed [dict create]
    foreach {corner ua code} $table {
        if {[dict exists $needed $corner] || [lindex $typical 0] eq $corner} {
            error "trim table names $corner twice"
        }
        if {$ua eq "-" && [string is integer -strict $code] && $code >= 0 && $code <= $top} {
            if {[llength $typical]} {
                error "trim table has two typical rows, [lindex $typical 0] and $corner"
            }
            set typical [list $corner [scan $code %d]]
        } elseif {$code eq "-" && [positive $ua]} {
            dict set needed $corner [expr {$ua / 1e6}]
        } else {
            error "trim table row '$corner $ua $code' needs a code from 0 to $top or a positive current"
        }
    }
    if {![llength $typical]} {
        error "trim table has no typical code"
    }
    if {![dict size $needed]} {
        error "trim table has no extreme corner"
    }
    return [list {*}$typical $needed]
}

# I3R by code, and the other legs, from the deck's output
proc refmc::read_output {path} {
    variable top
    variable legs
    if {![file isfile $path]} {
        error "no output file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in

    set codes [dict create]
    set currents [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s+(\d+)\s+(\S+)\s*$} $line -> name code amps]
            || ($name ne "i3r" && $name ni $legs) || ![string is double -strict $amps]} {
            error "line $number of $path is garbled: '$line'"
        }
        if {![positive $amps]} {
            error "$name at code $code in $path is not a positive current: $amps"
        }
        set code [scan $code %d]
        if {$name eq "i3r"} {
            if {[dict exists $codes $code]} {
                error "code $code appears twice in $path"
            }
            dict set codes $code $amps
        } else {
            if {[dict exists $currents $name]} {
                error "$name appears twice in $path"
            }
            dict set currents $name $amps
        }
    }

    # check the I3R table
    set i3r {}
    for {set code 0} {$code <= $top} {incr code} {
        if {![dict exists $codes $code]} {
            error "$path holds [dict size $codes] I3R codes, not the [expr {$top + 1}] codes 0 to $top (code $code is missing)"
        }
        lappend i3r [dict get $codes $code]
    }
    if {[dict size $codes] != $top + 1} {
        error "$path holds [dict size $codes] I3R codes, not the [expr {$top + 1}] codes 0 to $top"
    }
    for {set code 1} {$code <= $top} {incr code} {
        if {[lindex $i3r $code] <= [lindex $i3r $code-1]} {
            error "I3R does not rise from code [expr {$code - 1}] to $code in $path"
        }
    }
    foreach name $legs {
        if {![dict exists $currents $name]} {
            error "$path has no $name current"
        }
    }
    return [dict create i3r $i3r legs $currents]
}

# nearest code of every extreme corner, and whether all lie inside the range
proc refmc::in_range {i3r needed} {
    variable lowest_in_range
    variable highest_in_range
    set codes [dict create]
    set inside 1
    dict for {corner amps} $needed {
        set code [rf::nearest_log $i3r $amps]
        dict set codes $corner $code
        if {$code < $lowest_in_range || $code > $highest_in_range} {
            set inside 0
        }
    }
    return [list $inside $codes]
}

proc refmc::main {arguments} {
    variable trim
    variable output
    variable legs
    lassign [inputs $trim] typical typical_code needed
    set corner [spice::setting SIGNOFF_CORNER]
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/refmc.tcl ?output file?"
    }
    set path [expr {[llength $arguments] ? [lindex $arguments 0] : [file join [spice::setting SIGNOFF_DIR] $output]}]

    # read the sample's table
    set table [read_output $path]
    set i3r [dict get $table i3r]
    puts [format "refmc: I3R from %.3f uA at code 0 to %.3f uA at code %d at %s" \
        [expr {1e6 * [lindex $i3r 0]}] [expr {1e6 * [lindex $i3r end]}] [expr {[llength $i3r] - 1}] $corner]
    foreach name $legs {
        puts [format "%s_ua = %.4f" $name [expr {1e6 * [dict get $table legs $name]}]]
    }
    puts [format "iref_ua = %.4f" [expr {1e6 * [lindex $i3r $typical_code]}]]

    # The needed currents are I3R at tt, so the codes are only found there.
    if {$corner ne $typical} {
        puts "refmc: in_range is not computed at $corner, because the needed currents hold at $typical"
        return
    }

    # find the nearest codes of the extreme corners
    lassign [in_range $i3r $needed] inside codes
    dict for {extreme code} $codes {
        puts [format "refmc: %s needs %.3f uA, nearest code %d at %.3f uA" $extreme \
            [expr {1e6 * [dict get $needed $extreme]}] $code [expr {1e6 * [lindex $i3r $code]}]]
        puts "code_$extreme = $code"
    }
    puts "in_range = $inside"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {refmc::main $argv} message]} {
        puts stderr "refmc: FAILED: $message"
        exit 1
    }
}
