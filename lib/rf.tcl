# RF measurements
namespace eval rf {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Kick windows after the kick, in seconds. Times within a femtosecond
    # of a window edge count as inside, because wrdata prints nine digits.
    variable early {0 10e-9}
    variable late {30e-9 40e-9}
    variable slack 1e-15
}

# index of the value nearest to a target in log, the first on a tie
proc rf::nearest_log {values target} {
    if {![llength $values]} {
        error "rf: no values to search"
    }
    foreach value [list $target {*}$values] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "rf: '$value' is not a positive number"
        }
    }
    set best 0
    set index 0
    foreach value $values {
        if {abs(log(double($value) / $target)) < abs(log(double([lindex $values $best]) / $target))} {
            set best $index
        }
        incr index
    }
    return $best
}

# check one finite number
proc rf::number {value what} {
    variable number
    if {![regexp $number $value] || abs(double($value)) > 1.7976931348623157e308} {
        error "rf: $what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# check a list of finite numbers
proc rf::numbers {values what} {
    set checked {}
    foreach value $values {
        lappend checked [number $value $what]
    }
    return $checked
}

# check a list that is not empty
proc rf::filled {values what} {
    set checked [numbers $values $what]
    if {[llength $checked] == 0} {
        error "rf: no $what given"
    }
    return $checked
}

# check two lists of equal length
proc rf::paired {first second what} {
    if {[llength $first] != [llength $second]} {
        error "rf: $what lengths differ ([llength $first] and [llength $second])"
    }
}

# check that a scale rises
proc rf::rising {values what strict} {
    set previous ""
    foreach value $values {
        if {$previous ne "" && ($value < $previous || ($strict && $value == $previous))} {
            error "rf: $what does not rise at $value"
        }
        set previous $value
    }
}

# read a table written by wrdata with wr_singlescale and wr_vecnames
#
# A complex vector takes two columns under one name, real part first, and
# comes back as NAME.re and NAME.im. A real vector listed twice in a row
# would read as one complex vector, so list every vector once. A column
# named like the scale is the scale written again (wrdata all) and is
# dropped once it is found to match.
proc rf::read_table {path} {
    variable number
    if {![file isfile $path]} {
        error "rf: table $path not found"
    }
    set in [open $path]
    set text [read $in]
    close $in

    # split off the header
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "rf: table $path is empty"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    foreach name $names {
        if {[regexp $number $name] || [string is double -strict $name]} {
            error "rf: table $path has no header"
        }
    }
    if {[llength $names] < 2} {
        error "rf: table $path has no column besides the scale"
    }
    if {[llength $lines] < 2} {
        error "rf: table $path has no rows"
    }

    # name the columns
    set scale [lindex $names 0]
    set count [llength $names]
    set keys [list $scale]
    set seen [dict create]
    set index 1
    while {$index < $count} {
        set name [lindex $names $index]
        set run 1
        while {$index + $run < $count && [lindex $names [expr {$index + $run}]] eq $name} {
            incr run
        }
        if {$run > 2} {
            error "rf: column $name appears $run times in a row in $path"
        }
        if {$name ne $scale} {
            if {[dict exists $seen $name]} {
                error "rf: column $name repeated in $path"
            }
            dict set seen $name 1
        }
        if {$name eq $scale} {
            lappend keys {*}[lrepeat $run ""]
        } elseif {$run == 1} {
            lappend keys $name
        } else {
            lappend keys $name.re $name.im
        }
        incr index $run
    }

    # read the rows
    set columns [lrepeat $count {}]
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "rf: row $row of $path has [llength $fields] fields, expected $count"
        }
        set column 0
        foreach field $fields {
            lset columns $column end+1 [number $field "a field in row $row of $path"]
            incr column
        }
    }

    # compare each copy of the scale with the scale
    set table [dict create]
    set scale_values [lindex $columns 0]
    set index 0
    while {$index < $count} {
        set key [lindex $keys $index]
        if {$key ne ""} {
            dict set table $key [lindex $columns $index]
            incr index
            continue
        }
        if {[lindex $columns $index] ne $scale_values} {
            error "rf: column $scale in $path does not repeat the scale"
        }
        if {$index + 1 < $count && [lindex $keys [expr {$index + 1}]] eq ""} {
            foreach value [lindex $columns [expr {$index + 1}]] {
                if {$value != 0} {
                    error "rf: column $scale in $path does not repeat the scale"
                }
            }
            incr index
        }
        incr index
    }
    return $table
}

# fetch one column
proc rf::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "rf: column $name missing"
    }
    return [dict get $table $key]
}

# find the peak between lo and hi
#
# The peak is refined by a parabola in log frequency through the largest
# sample and its neighbours. A largest sample at either end of the range
# is returned as sampled, with edge set.
proc rf::centre {freqs values lo hi} {
    set freqs [numbers $freqs frequency]
    set values [numbers $values value]
    paired $freqs $values "frequency and value"
    set lo [number $lo "lower frequency"]
    set hi [number $hi "upper frequency"]
    if {$lo > $hi} {
        error "rf: range $lo to $hi is empty"
    }
    rising $freqs frequency 1

    # pick the samples in range
    set inside {}
    set index 0
    foreach f $freqs {
        if {$f >= $lo && $f <= $hi} {
            if {$f <= 0} {
                error "rf: frequency $f is not positive"
            }
            lappend inside $index
        }
        incr index
    }
    if {[llength $inside] < 3} {
        error "rf: fewer than 3 points between $lo and $hi"
    }

    # find the largest sample
    set best [lindex $inside 0]
    foreach index $inside {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    set f [lindex $freqs $best]
    set value [lindex $values $best]
    if {$best == [lindex $inside 0] || $best == [lindex $inside end]} {
        return [dict create f $f value $value edge 1]
    }

    # fit the parabola around it
    set x0 [expr {log([lindex $freqs $best-1])}]
    set x1 [expr {log($f)}]
    set x2 [expr {log([lindex $freqs $best+1])}]
    set y0 [lindex $values $best-1]
    set y2 [lindex $values $best+1]
    set below [expr {$x1 - $x0}]
    set above [expr {$x2 - $x1}]
    set a [expr {($above * ($y0 - $value) + $below * ($y2 - $value)) / ($below * $above * ($below + $above))}]
    if {$a < 0} {
        set b [expr {(($y2 - $value) - $a * $above * $above) / $above}]
        set f [expr {exp($x1 - $b / (2.0 * $a))}]
        set value [expr {$value - $b * $b / (4.0 * $a)}]
    }
    return [dict create f $f value $value edge 0]
}

# interpolate values at f
proc rf::at {freqs values f} {
    set freqs [numbers $freqs frequency]
    set values [numbers $values value]
    paired $freqs $values "frequency and value"
    set f [number $f frequency]
    if {[llength $freqs] < 2} {
        error "rf: fewer than 2 points to interpolate"
    }
    rising $freqs frequency 1
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "rf: $f lies outside [lindex $freqs 0] to [lindex $freqs end]"
    }

    # bisect for the bracketing pair
    set low 0
    set high [expr {[llength $freqs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $freqs $middle] <= $f} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f0 [lindex $freqs $low]
    set f1 [lindex $freqs $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($f - $f0) / ($f1 - $f0)}]
}

# convert a complex amplitude to dB
proc rf::db {re im} {
    set re [number $re "real part"]
    set im [number $im "imaginary part"]
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0} {
        error "rf: zero magnitude has no dB value"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# compute S21 in dB from the voltage across the port-2 load
#
# The port-1 source has EMF vsrc behind 50 ohm and port 2 ends in 50 ohm,
# so the incident wave is vsrc/2 and S21 = 2 V2 / vsrc.
proc rf::s21_from_nodes {v2re v2im vsrc} {
    set v2re [number $v2re "port 2 voltage"]
    set v2im [number $v2im "port 2 voltage"]
    set vsrc [number $vsrc "source voltage"]
    if {$vsrc <= 0} {
        error "rf: source voltage $vsrc is not positive"
    }
    return [db [expr {2.0 * $v2re / $vsrc}] [expr {2.0 * $v2im / $vsrc}]]
}

# compute S11 in dB from the voltage at the port-1 terminal
#
# V1 is taken after the 50 ohm source resistor. It is the sum of the
# incident wave vsrc/2 and the reflected one, so S11 = 2 V1 / vsrc - 1.
proc rf::s11_from_nodes {v1re v1im vsrc} {
    set v1re [number $v1re "port 1 voltage"]
    set v1im [number $v1im "port 1 voltage"]
    set vsrc [number $vsrc "source voltage"]
    if {$vsrc <= 0} {
        error "rf: source voltage $vsrc is not positive"
    }
    return [db [expr {2.0 * $v1re / $vsrc - 1.0}] [expr {2.0 * $v1im / $vsrc}]]
}

# compute the noise factor from output noise powers in V^2/Hz
#
# Leave the load's own noise out of total, because the noise factor
# belongs to the two-port between source and load.
proc rf::noise_factor {total source} {
    set total [number $total "total noise"]
    set source [number $source "source noise"]
    if {$source <= 0} {
        error "rf: source noise $source is not positive"
    }
    if {$total < $source} {
        error "rf: total noise $total is below the source noise $source"
    }
    return [expr {$total / $source}]
}
proc rf::nf_db {total source} {
    return [expr {10.0 * log10([noise_factor $total $source])}]
}

# find the output noise power of every device at f, in V^2/Hz
#
# The noise1 plot of .noise, run with a points-per-summary argument, holds
# onoise_spectrum and one vector per device, all in V/sqrt(Hz). Devices name
# their vectors in their own way: a resistor R1 gives onoise_r1 with parts
# onoise_r1_thermal and onoise_r1_1overf, a BSIM4 transistor X1 in the kit
# gives onoise.m.x1.msky130_fd_pr__nfet_01v8 with parts such as .id, .rd
# and .1overf. A vector that extends another by _ or . is a part and is
# skipped. The device powers must add up to onoise_spectrum squared, so
# two devices named like r1 and r1_a fail here rather than lose noise.
proc rf::noise_powers {table f} {
    set scale [lindex [dict keys $table] 0]
    set freqs [dict get $table $scale]
    set spectrum [column $table onoise_spectrum]

    # collect the vectors of the devices
    set names {}
    foreach key [dict keys $table] {
        if {[regexp {^onoise[._]} $key] && $key ne "onoise_spectrum"} {
            lappend names $key
        }
    }
    set devices {}
    foreach name $names {
        set part 0
        foreach other $names {
            if {[string first $other. $name] == 0 || [string first ${other}_ $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices $name
        }
    }
    if {[llength $devices] == 0} {
        error "rf: no device noise in the table (run .noise with points per summary)"
    }

    # square and interpolate
    set powers [dict create]
    set sum 0.0
    foreach name $devices {
        set squares [lmap value [dict get $table $name] {expr {$value * $value}}]
        set power [at $freqs $squares $f]
        regsub {^onoise[._]} $name "" device
        dict set powers $device $power
        set sum [expr {$sum + $power}]
    }
    set total [at $freqs [lmap value $spectrum {expr {$value * $value}}] $f]
    if {$total <= 0 || abs($sum - $total) > 1e-6 * $total} {
        error "rf: device noise adds up to $sum V^2/Hz, not the total $total V^2/Hz"
    }
    return $powers
}

# device powers with the source and the load named in them
proc rf::named_powers {table source load f} {
    set powers [noise_powers $table $f]
    foreach device [list [string tolower $source] [string tolower $load]] {
        if {$device ne "" && ![dict exists $powers $device]} {
            error "rf: no noise from device $device in the table"
        }
    }
    return $powers
}

# split F-1 into shares of every device but the source and the load
#
# Each share is the device's output noise power over the source's. The
# source resistor must be noisy and at 290 K, for example with dtemp=-10.15
# at the default 27 C. Give an empty load when there is none.
proc rf::noise_shares {table source load f} {
    set powers [named_powers $table $source $load $f]
    set source [string tolower $source]
    set load [string tolower $load]
    set reference [dict get $powers $source]
    if {$reference <= 0} {
        error "rf: source noise $reference is not positive"
    }
    set shares [dict create]
    dict for {device power} $powers {
        if {$device ne $source && $device ne $load} {
            dict set shares $device [expr {$power / $reference}]
        }
    }
    return $shares
}

# compute the noise figure in dB from a noise1 table
proc rf::noise_figure {table source load f} {
    set powers [named_powers $table $source $load $f]
    set load [string tolower $load]
    set total 0.0
    dict for {device power} $powers {
        if {$device ne $load} {
            set total [expr {$total + $power}]
        }
    }
    return [nf_db $total [dict get $powers [string tolower $source]]]
}

# compare the ringing late and early after a kick
proc rf::kick_ratio {times values tkick} {
    variable early
    variable late
    variable slack
    set times [numbers $times time]
    set values [numbers $values value]
    paired $times $values "time and value"
    set tkick [number $tkick "kick time"]
    rising $times time 0
    set need [expr {$tkick + [lindex $late 1]}]
    if {[llength $times] == 0 || [lindex $times end] < $need - $slack} {
        error "rf: the trace ends before [format %g $need] s"
    }

    # take the peak-to-peak of each window
    set spans {}
    foreach window [list $early $late] {
        set start [expr {$tkick + [lindex $window 0] - $slack}]
        set stop [expr {$tkick + [lindex $window 1] + $slack}]
        set inside {}
        foreach t $times value $values {
            if {$t >= $start && $t <= $stop} {
                lappend inside $value
            }
        }
        if {[llength $inside] < 5} {
            error "rf: fewer than 5 samples from [format %g $start] to [format %g $stop] s"
        }
        lappend spans [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
    }
    lassign $spans first second
    if {$first == 0} {
        error "rf: no ringing right after the kick"
    }
    return [expr {$second / $first}]
}

# find the largest reflection in dB
proc rf::gamma_peak {values_db} {
    return [tcl::mathfunc::max {*}[filled $values_db "reflection"]]
}

# measure the spread of positive values in percent of the least
proc rf::spread_pct {values} {
    set values [filled $values "values"]
    foreach value $values {
        if {$value <= 0} {
            error "rf: value $value is not positive"
        }
    }
    set least [tcl::mathfunc::min {*}$values]
    return [expr {([tcl::mathfunc::max {*}$values] - $least) / $least * 100.0}]
}

# find the value of largest magnitude, sign kept
proc rf::worst_abs {values} {
    set values [filled $values "values"]
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# amplitude of the component at f over the whole periods that end the trace
#
# The samples need not be equally spaced, so the projection onto sine and
# cosine is integrated by the trapezoid rule between the samples.
proc rf::fundamental {times values f periods} {
    set times [numbers $times time]
    set values [numbers $values value]
    paired $times $values "time and value"
    set f [number $f frequency]
    rising $times time 1
    if {$f <= 0 || $periods < 1} {
        error "rf: frequency and periods must be positive"
    }
    set stop [lindex $times end]
    set start [expr {$stop - $periods / $f}]
    if {[llength $times] < 2 || [lindex $times 0] > $start} {
        error "rf: the trace is shorter than $periods periods"
    }
    set pi 3.141592653589793
    set re 0.0
    set im 0.0
    set count 0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $start} {
            continue
        }
        # clip the first interval at the window's start
        if {$t0 < $start} {
            set v0 [expr {$v0 + ($v1 - $v0) * ($start - $t0) / ($t1 - $t0)}]
            set t0 $start
        }
        set dt [expr {$t1 - $t0}]
        set re [expr {$re + 0.5 * $dt * ($v0 * cos(2 * $pi * $f * $t0) + $v1 * cos(2 * $pi * $f * $t1))}]
        set im [expr {$im + 0.5 * $dt * ($v0 * sin(2 * $pi * $f * $t0) + $v1 * sin(2 * $pi * $f * $t1))}]
        incr count
    }
    if {$count < 8 * $periods} {
        error "rf: fewer than 8 samples a period in the window"
    }
    return [expr {2.0 * hypot($re, $im) * $f / $periods}]
}

# input power in dBm where the gain has fallen 1 dB below its first value
#
# The powers must rise and the first point must be small-signal. The
# crossing is interpolated linearly between the two points around it.
proc rf::p1db {powers gains} {
    set powers [filled $powers "input power"]
    set gains [numbers $gains gain]
    paired $powers $gains "power and gain"
    rising $powers "input power" 1
    set target [expr {[lindex $gains 0] - 1.0}]
    set previous ""
    foreach p $powers g $gains {
        if {$previous ne "" && $g <= $target} {
            lassign $previous p0 g0
            return [expr {$p0 + ($p - $p0) * ($g0 - $target) / ($g0 - $g)}]
        }
        set previous [list $p $g]
    }
    error "rf: the gain never falls 1 dB below its first value"
}
