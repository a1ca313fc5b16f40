# Trim code search
source [file join [file dirname [info script]] .. lib rf.tcl]

namespace eval trim {
    variable bands {00 01 10}
    variable gains {0 1 2 3}
    variable top 31
    # the reference's decoding: ratio of code 0, the fingers that each
    # segment adds to the first stage, and the fingers of the second stage's
    # base leg in each segment against its one-finger least bit
    variable low 0.653
    variable segments {12 7 11 17}
    variable bases {22 19 17 16}
    variable budget 12
    # take d ln(fc) / d ln(ratio) as this until two codes are measured
    variable slope 0.375
}

# bias ratio of one trim code, as the reference decodes it
#
# TRIM4 and TRIM3 pick how many segment legs of the first stage are on
# (thermometer) and how many fingers the second stage's base leg has, and
# TRIM2 to TRIM0 add binary legs of one, two and four fingers to it. The base
# leg shrinks from segment to segment, so the least bit is a smaller share of
# the current in the low segments, where fc moves most with I(M3).
proc trim::ratio {code} {
    variable low
    variable top
    variable segments
    variable bases
    set code [whole $code $top "bias code"]
    set segment [expr {$code >> 3}]
    set fingers 0
    foreach added [lrange $segments 0 $segment] {
        incr fingers $added
    }
    set base [lindex $bases $segment]
    return [expr {$low * $fingers * ($base + ($code & 7))
        / double([lindex $segments 0] * [lindex $bases 0])}]
}

# code whose log ratio lies nearest to a value
proc trim::nearest_code {value} {
    return [rf::nearest_log [ratios] [expr {exp($value)}]]
}

proc trim::ratios {} {
    variable top
    set table {}
    for {set code 0} {$code <= $top} {incr code} {
        lappend table [ratio $code]
    }
    return $table
}

proc trim::targets {} {
    return {00 0.9e9 01 1.5e9 10 1.8e9}
}

proc trim::window {} {
    return {375 1500}
}

# check a code, read as decimal even with a leading zero
proc trim::whole {value top what} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] > $top} {
        error "trim: $what '$value' is not a whole number from 0 to $top"
    }
    return [scan $value %d]
}

# check one positive finite number per binding band
proc trim::band_values {values what} {
    variable bands
    if {[catch {dict size $values}]} {
        error "trim: $what '$values' is not a list of bands and values"
    }
    set checked [dict create]
    foreach band $bands {
        if {![dict exists $values $band]} {
            error "trim: no $what for band $band in '$values'"
        }
        set value [dict get $values $band]
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "trim: $what of band $band is '$value', not a positive number"
        }
        dict set checked $band [expr {double($value)}]
    }
    return $checked
}

proc trim::errors {fc} {
    set fc [band_values $fc fc]
    return [dict map {band value} $fc {
        expr {$value / [dict get [targets] $band] - 1.0}
    }]
}

# band and signed error of the largest magnitude, first band on a tie
proc trim::worst {fc} {
    set pick {}
    dict for {band error} [errors $fc] {
        if {$pick eq "" || abs($error) > abs([lindex $pick 1])} {
            set pick [list $band $error]
        }
    }
    return $pick
}

# least relative distance inside the |Z_A| window, negative outside it
proc trim::margin {za} {
    lassign [window] floor ceiling
    set least Inf
    dict for {band value} [band_values $za |Z_A|] {
        set least [expr {min($least, $value / $floor - 1.0, $ceiling / $value - 1.0)}]
    }
    return $least
}

proc trim::within {result limit} {
    if {![string is double -strict $limit] || !($limit > 0)} {
        error "trim: limit '$limit' is not a positive number"
    }
    if {[catch {dict get $result worst} worst] || [llength $worst] != 2
            || ![string is double -strict [lindex $worst 1]]} {
        error "trim: result has no worst band and error"
    }
    return [expr {abs([lindex $worst 1]) <= $limit}]
}

# centre of the log errors, zero where the highest and lowest bands balance
proc trim::centre {fc} {
    set logs [dict values [dict map {band value} $fc {
        expr {log($value / [dict get [targets] $band])}
    }]]
    return [expr {([tcl::mathfunc::max {*}$logs] + [tcl::mathfunc::min {*}$logs]) / 2.0}]
}

# one .ac run, at most once per pair
proc trim::measure {name bias gain} {
    upvar 1 $name search
    variable budget
    set key [list $bias $gain]
    if {[dict exists $search(cache) $key]} {
        return [dict get $search(cache) $key]
    }
    if {$search(runs) >= $budget} {
        error "trim: search needs more than $budget .ac runs"
    }
    incr search(runs)
    lappend search(history) $key
    set answer [{*}$search(evaluate) $bias $gain]

    # check the answer
    set where "at bias code $bias, gain code $gain"
    if {[catch {dict size $answer}]} {
        error "trim: evaluation $where returned '$answer', not fc and za"
    }
    foreach part {fc za} {
        if {![dict exists $answer $part]} {
            error "trim: evaluation $where returned no $part"
        }
    }
    set entry [dict create fc [band_values [dict get $answer fc] "fc $where"] \
        za [band_values [dict get $answer za] "|Z_A| $where"]]
    dict set search(cache) $key $entry
    rising search $gain
    return $entry
}

# bias codes measured at one gain code, lowest first
proc trim::measured {name gain} {
    upvar 1 $name search
    set codes {}
    foreach key [dict keys $search(cache)] {
        if {[lindex $key 1] == $gain} {
            lappend codes [lindex $key 0]
        }
    }
    return [lsort -integer $codes]
}

# fail when fc falls with the bias code, because the search relies on it rising
proc trim::rising {name gain} {
    upvar 1 $name search
    variable bands
    set codes [measured search $gain]
    foreach lower [lrange $codes 0 end-1] higher [lrange $codes 1 end] {
        set below [dict get $search(cache) [list $lower $gain] fc]
        set above [dict get $search(cache) [list $higher $gain] fc]
        foreach band $bands {
            if {[dict get $above $band] < [dict get $below $band]} {
                error "trim: fc of band $band falls from [dict get $below $band] Hz at bias code $lower\
                    to [dict get $above $band] Hz at bias code $higher (gain code $gain)"
            }
        }
    }
}

# safety check, at most once per pair
proc trim::verdict {name gain bias} {
    upvar 1 $name search
    set key [list $gain $bias]
    if {![dict exists $search(verdicts) $key]} {
        set answer [{*}$search(safe) $gain $bias]
        if {$answer ni {0 1}} {
            error "trim: safety check of gain code $gain at bias code $bias returned '$answer', not 0 or 1"
        }
        dict set search(verdicts) $key $answer
    }
    return [dict get $search(verdicts) $key]
}

proc trim::worst_at {name bias gain} {
    upvar 1 $name search
    return [worst [dict get [measure search $bias $gain] fc]]
}

# bias code of the least worst fc error at one gain code
proc trim::bias_search {name gain start} {
    upvar 1 $name search
    variable top

    # jump towards the balanced centre along a log-log fit
    set code $start
    set sides {}
    while 1 {
        set centre [centre [dict get [measure search $code $gain] fc]]
        if {$centre == 0} {
            break
        }
        lappend sides [expr {$centre > 0}]

        # bracket the balance point
        set below -1
        set above [expr {$top + 1}]
        set points {}
        foreach measured [measured search $gain] {
            set value [centre [dict get $search(cache) [list $measured $gain] fc]]
            lappend points [list $measured $value]
            if {$value < 0} {
                set below $measured
            } elseif {$value > 0 && $above > $top} {
                set above $measured
            }
        }
        if {$above - $below <= 1} {
            break
        }

        # fit the slope through the bracket, or through the two points nearest balance
        set nearest [lsort -real -index 2 [lmap point $points {
            list {*}$point [expr {abs([lindex $point 1])}]
        }]]
        set bracketed [expr {$below >= 0 && $above <= $top}]
        if {$bracketed} {
            set pair [list [lsearch -inline -index 0 $points $below] [lsearch -inline -index 0 $points $above]]
        } else {
            set pair [lrange $nearest 0 1]
        }
        if {[llength $pair] == 2} {
            lassign $pair first second
            set rise [expr {([lindex $second 1] - [lindex $first 1])
                / (log([ratio [lindex $second 0]]) - log([ratio [lindex $first 0]]))}]
            if {$rise > 0} {
                set search(slope) $rise
            }
        }

        # aim from the point nearest balance
        lassign [lindex $nearest 0] anchor offset
        set next [nearest_code [expr {log([ratio $anchor]) - $offset / $search(slope)}]]

        # halve the bracket when the last two jumps landed on one side
        if {$bracketed && [llength $sides] >= 2 && [lindex $sides end] == [lindex $sides end-1]} {
            set next [expr {($below + $above) / 2}]
        }
        set next [expr {min(max($next, $below + 1, 0), $above - 1, $top)}]
        if {[dict exists $search(cache) [list $next $gain]]} {
            break
        }
        set code $next
    }

    # start from the least worst error measured so far
    set best ""
    foreach measured [measured search $gain] {
        set error [expr {abs([lindex [worst_at search $measured $gain] 1])}]
        if {$best eq "" || $error < $least} {
            set best $measured
            set least $error
        }
    }

    # step towards lower fc while the worst band is high, higher fc while it is low
    # The neighbour on the other side is never measured, because fc rises with the code
    # and the worst band would only move further off there.
    while 1 {
        set error [lindex [worst_at search $best $gain] 1]
        if {$error == 0} {
            break
        }
        set next [expr {$error > 0 ? $best - 1 : $best + 1}]
        if {$next < 0 || $next > $top} {
            break
        }
        if {abs([lindex [worst_at search $next $gain] 1]) >= abs($error)} {
            break
        }
        set best $next
    }
    return $best
}

proc trim::search {evaluate safe args} {
    variable gains
    variable top
    variable slope

    # read options
    set options [dict create -gain 1 -start 16]
    if {[llength $args] % 2} {
        error "trim: options must come in pairs, got '$args'"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "trim: unknown option '$option', expected -gain or -start"
        }
        dict set options $option $value
    }
    set first [whole [dict get $options -gain] [lindex $gains end] "gain code"]
    set start [whole [dict get $options -start] $top "bias code"]
    array set search [list evaluate $evaluate safe $safe cache {} verdicts {} history {} runs 0 slope $slope]

    # bias code at the starting gain code
    set bias [bias_search search $first $start]

    # margin of every safe gain code at that bias
    set unsafe {}
    set margins {}
    foreach gain $gains {
        if {![verdict search $gain $bias]} {
            lappend unsafe $gain
            continue
        }
        lappend margins [list $gain [margin [dict get [measure search $bias $gain] za]]]
    }
    if {[llength $margins] == 0} {
        error "trim: no gain code is safe at bias code $bias"
    }

    # take the widest margin, searching the bias again when the gain code moves fc
    set chosen ""
    foreach pick [lsort -real -decreasing -index 1 $margins] {
        set gain [lindex $pick 0]
        set code $bias
        if {[moves search $bias $first $gain]} {
            set code [bias_search search $gain $bias]
        }
        if {$code == $bias || [verdict search $gain $code]} {
            set chosen $gain
            break
        }
        lappend unsafe $gain
    }
    if {$chosen eq ""} {
        error "trim: no safe gain code stays safe at its own bias code"
    }

    # assemble the result
    set entry [dict get $search(cache) [list $code $chosen]]
    set fc [dict get $entry fc]
    return [dict create bias $code gain $chosen ratio [ratio $code] \
        fc $fc za [dict get $entry za] errors [errors $fc] worst [worst $fc] \
        margin [margin [dict get $entry za]] unsafe [lsort -integer -unique $unsafe] \
        runs $search(runs) out_of_range [expr {$code == 0 || $code == $top}] \
        history $search(history)]
}

# whether a gain code shifts fc from the one the bias was searched at
proc trim::moves {name bias first gain} {
    upvar 1 $name search
    if {$gain == $first} {
        return 0
    }
    set before [dict get $search(cache) [list $bias $first] fc]
    set after [dict get $search(cache) [list $bias $gain] fc]
    dict for {band value} $before {
        if {abs([dict get $after $band] / $value - 1.0) > 1e-9} {
            return 1
        }
    }
    return 0
}

# append one corner's row to the trim report
proc trim::write_report {path corner result {generator "trim/search.tcl via the rf bench"}} {
    set title "<!-- generated by $generator, do not edit -->"
    if {[file exists $path]} {
        set in [open $path]
        set line [gets $in]
        close $in
        if {$line ne $title} {
            error "trim: $path is not a trim report, its first line is '$line'"
        }
        set out [open $path a]
    } else {
        set out [open $path w]
        puts $out $title
        puts $out "# Trim codes\n"
        puts $out "Each row gives the bias and gain codes that the trim routine chose at one corner,\
            with fc and |Z_A| of the binding band codes at those codes.\
            A bias code of 0 or 31 is out of range.\n"
        puts $out "| Corner | Bias code | Ratio | Gain code | fc 00 (GHz) | fc 01 (GHz) | fc 10 (GHz) |\
            Error 00 | Error 01 | Error 10 | \\|Z_A\\| 00 (Ω) | \\|Z_A\\| 01 (Ω) | \\|Z_A\\| 10 (Ω) |\
            Unsafe gain codes | .ac runs | Out of range |"
        puts $out "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    }

    # format the row
    variable bands
    set fc [band_values [dict get $result fc] fc]
    set errors [errors $fc]
    set za [band_values [dict get $result za] |Z_A|]
    set cells [list $corner [dict get $result bias] [format %.3f [dict get $result ratio]] [dict get $result gain]]
    foreach band $bands {
        lappend cells [format %.4f [expr {[dict get $fc $band] / 1e9}]]
    }
    foreach band $bands {
        lappend cells [format "%+.2f %%" [expr {100 * [dict get $errors $band]}]]
    }
    foreach band $bands {
        lappend cells [format %.0f [dict get $za $band]]
    }
    set unsafe [dict get $result unsafe]
    lappend cells [expr {[llength $unsafe] ? [join $unsafe {, }] : "none"}] [dict get $result runs] \
        [expr {[dict get $result out_of_range] ? "yes" : "no"}]
    puts $out "| [join $cells { | }] |"
    close $out
}

# figures that signoff reads
proc trim::format_figures {result} {
    return [join [list "trim_code = [dict get $result bias]" "gain_code = [dict get $result gain]" \
        "trim_runs = [dict get $result runs]" "trim_out_of_range = [dict get $result out_of_range]"] \n]
}
