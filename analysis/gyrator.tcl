# Gyrator hand analysis
namespace eval gyrator {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limit 10.0
    variable sweep {100 1e7 2e10}
    variable model_stop 1e12
    variable mos_parameters {gm gds gmbs id cgs cgd cgb cdb csb capbd capbs cgso cgdo cgbo}
    variable ground {vss vdd vpb vra band1 band0}
}

# subcircuits of a netlist as name -> {ports instances}
proc gyrator::parse_netlist {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "gyrator: netlist begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines [string tolower $line]
    }

    set subckts [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params $key $value
            } elseif {[dict size $params] == 0} {
                lappend nodes $word
            } else {
                error "gyrator: cannot read '$line'"
            }
        }
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $nodes 0]
                dict set subckts $current [dict create ports [lrange $nodes 1 end] instances {}]
            }
            .ends {
                set current ""
            }
            .* {}
            x* {
                if {$current eq ""} {
                    continue
                }
                if {[llength $nodes] < 2} {
                    error "gyrator: cannot read '$line'"
                }
                set instance [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
                dict with subckts $current {
                    lappend instances $instance
                }
            }
            default {
                if {$current ne ""} {
                    error "gyrator: element '[lindex $words 0]' is not a kit device instance"
                }
            }
        }
    }
    return $subckts
}

# kit devices below a subcircuit, with nodes named from its ports
proc gyrator::flatten {subckts top} {
    if {![dict exists $subckts $top]} {
        error "gyrator: netlist has no .subckt $top"
    }
    set map [dict create]
    foreach port [dict get $subckts $top ports] {
        dict set map $port $port
    }
    return [flatten_into $subckts $top "" $map]
}
proc gyrator::flatten_into {subckts name prefix map} {
    set devices {}
    foreach instance [dict get $subckts $name instances] {
        lassign $instance label nodes model params
        set path [expr {$prefix eq "" ? $label : "$prefix.$label"}]
        set outer {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend outer [dict get $map $node]
            } else {
                lappend outer [expr {$prefix eq "" ? $node : "$prefix.$node"}]
            }
        }
        if {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $outer]} {
                error "gyrator: $path has [llength $outer] nodes but $model has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $outer {
                dict set inner $port $node
            }
            lappend devices {*}[flatten_into $subckts $model $path $inner]
        } elseif {[string match sky130_fd_pr__* $model]} {
            lappend devices [dict create path $path nodes $outer model $model params $params]
        } else {
            error "gyrator: $path uses $model, which is neither in the netlist nor a kit device"
        }
    }
    return $devices
}

# device kind from its kit model
proc gyrator::kind {model} {
    switch -glob -- $model {
        sky130_fd_pr__nfet_* - sky130_fd_pr__pfet_* { return mos }
        sky130_fd_pr__res_high_po* - sky130_fd_pr__res_xhigh_po* { return res }
        sky130_fd_pr__cap_mim_m3_* { return mim }
    }
    error "gyrator: no small-signal rule for $model"
}

# resize the MIM capacitor on node B in a copy of the netlist text
proc gyrator::resize_mim {text width length} {
    foreach value [list $width $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "gyrator: MIM side '$value' is not a positive number"
        }
    }
    set lines [split $text \n]
    set found {}
    set inside 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -all -inline {\S+} [string tolower [lindex $lines $index]]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "gyrator"}]
        } elseif {$inside && [string match x* [lindex $words 0]] && [lsearch -glob $words sky130_fd_pr__cap_mim_m3_*] >= 0
                  && [lsearch -exact [lrange $words 1 2] b] >= 0} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        error "gyrator: expected one MIM capacitor on node B, found [llength $found]"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    regsub -nocase {\mW=\S+} $line "W=$width" line
    regsub -nocase {\mL=\S+} $line "L=$length" line
    lset lines $index $line
    return [join $lines \n]
}

# gyrator devices by role, found from their connections
proc gyrator::roles {devices} {
    set found [dict create m4 {} m3 {} i1 {} cb {} ra {} legs {}]
    set mos {}
    set resistors {}
    foreach device $devices {
        set nodes [dict get $device nodes]
        if {[llength [lsearch -all -regexp $nodes {^(a|b|c)$}]] == 0} {
            continue
        }
        set kind [kind [dict get $device model]]
        lassign $nodes first second third
        switch $kind {
            mos {
                if {$second eq "a" && $first eq "b"} {
                    dict lappend found m4 $device
                } elseif {$second eq "c" && $third eq "a"} {
                    dict lappend found m3 $device
                } elseif {$second eq "vpb" && $first eq "b"} {
                    dict lappend found i1 $device
                } else {
                    lappend mos $device
                }
            }
            res {
                if {[lsort [lrange $nodes 0 1]] eq {a vra}} {
                    dict lappend found ra $device
                } else {
                    lappend resistors $device
                }
            }
            mim {
                if {"b" ni [lrange $nodes 0 1]} {
                    error "gyrator: MIM capacitor [dict get $device path] is not on node B"
                }
                dict lappend found cb $device
            }
        }
    }
    foreach role {m4 m3 i1 cb ra} {
        set count [llength [dict get $found $role]]
        if {$count != 1} {
            error "gyrator: expected one device as $role, found $count"
        }
        dict set found $role [lindex [dict get $found $role] 0]
    }

    # pair each leg on node C with the switch that joins it to node B
    foreach leg $resistors {
        set ends [lrange [dict get $leg nodes] 0 1]
        if {"c" ni $ends} {
            error "gyrator: resistor [dict get $leg path] is on neither node C nor R_A"
        }
        set far [lindex $ends [expr {[lsearch -exact $ends c] == 0}]]
        set switch {}
        foreach device $mos {
            set channel [list [lindex [dict get $device nodes] 0] [lindex [dict get $device nodes] 2]]
            if {$far in $channel && "b" in $channel} {
                lappend switch $device
            }
        }
        if {[llength $switch] != 1} {
            error "gyrator: leg [dict get $leg path] has [llength $switch] switches to node B"
        }
        dict lappend found legs [dict create leg $leg switch [lindex $switch 0] node $far]
    }
    if {[llength [dict get $found legs]] == 0} {
        error "gyrator: no selector legs between node B and node C"
    }
    foreach device $mos {
        if {![used_switch [dict get $found legs] $device]} {
            error "gyrator: transistor [dict get $device path] on the gyrator nodes has no role"
        }
    }
    return $found
}
proc gyrator::used_switch {legs device} {
    foreach pair $legs {
        if {[dict get $pair switch] eq $device} {
            return 1
        }
    }
    return 0
}

# figure name of a device quantity
proc gyrator::figure_name {device quantity} {
    return "[string map {. _} [dict get $device path]]_$quantity"
}

# ngspice vectors that the bench prints after the operating point
proc gyrator::probes {roles} {
    variable mos_parameters
    set devices [list [dict get $roles m4] [dict get $roles m3] [dict get $roles i1] \
        [dict get $roles cb] [dict get $roles ra]]
    foreach pair [dict get $roles legs] {
        lappend devices [dict get $pair leg] [dict get $pair switch]
    }
    # name the kit's inner elements as ngspice flattens them below the bench's xg
    set pairs {}
    foreach device $devices {
        set path [dict get $device path]
        set model [dict get $device model]
        switch [kind $model] {
            mos {
                foreach parameter $mos_parameters {
                    lappend pairs [figure_name $device $parameter] "@m.xg.$path.m$model\[$parameter\]"
                }
            }
            res {
                foreach part {rhead rbody} {
                    lappend pairs [figure_name $device $part] "@r.xg.$path.x0.$part\[resistance\]"
                }
                foreach end {0 1} {
                    lappend pairs [figure_name $device c$end] "@c.xg.$path.x0.xc$end.c0\[capacitance\]"
                }
            }
            mim {
                lappend pairs [figure_name $device c] "@c.xg.$path.c1\[capacitance\]"
            }
        }
    }
    return $pairs
}

# bench deck for one band code
proc gyrator::deck {template library netlist roles code data} {
    variable sweep
    if {![regexp {^[01][01]$} $code]} {
        error "gyrator: band code '$code' is not two bits"
    }
    set lines {}
    set names {}
    foreach {name vector} [probes $roles] {
        lappend lines "let $name = $vector"
        lappend names $name
    }
    for {set index 0} {$index < [llength $names]} {incr index 6} {
        lappend lines "print [join [lrange $names $index [expr {$index + 5}]]]"
    }
    set size {}
    dict for {key value} [dict get $roles i1 params] {
        if {$key in {l w nf}} {
            lappend size "[string toupper $key]=$value"
        }
    }
    lassign $sweep points start stop
    return [string map [list %library% $library %netlist% $netlist \
        %band1% [expr {[string index $code 0] ? 1.8 : 0}] %band0% [expr {[string index $code 1] ? 1.8 : 0}] \
        %diode% [join $size] %probes% [join $lines \n] \
        %points% $points %start% $start %stop% $stop %data% $data] $template]
}

# sum of named figures
proc gyrator::sum {figures device args} {
    set total 0.0
    foreach quantity $args {
        set total [expr {$total + [spice::figure $figures [figure_name $device $quantity]]}]
    }
    return $total
}

# the switch that is on: the one with the greatest channel conductance
proc gyrator::on_leg {legs figures} {
    set conductances {}
    foreach pair $legs {
        lappend conductances [sum $figures [dict get $pair switch] gds]
    }
    set order [lsort -real -decreasing -indices $conductances]
    set best [lindex $conductances [lindex $order 0]]
    if {$best <= 0} {
        error "gyrator: no selector switch conducts"
    }
    if {[llength $order] > 1 && [lindex $conductances [lindex $order 1]] * 100 > $best} {
        error "gyrator: more than one selector switch is on"
    }
    return [lindex $order 0]
}

# model node of a netlist node: A, B, C, an off leg's switch end or AC ground (0)
proc gyrator::place {node lumped} {
    variable ground
    if {$node in {a b c}} {
        return $node
    }
    if {[dict exists $lumped $node]} {
        return [dict get $lumped $node]
    }
    if {$node in $ground} {
        return 0
    }
    error "gyrator: node $node has no place in the three-node model"
}

# add a capacitance between two model nodes
proc gyrator::add_cap {capsName first second value} {
    upvar 1 $capsName caps
    if {$first eq $second} {
        return
    }
    set key [join [lsort [list $first $second]] -]
    if {![dict exists $caps $key]} {
        dict set caps $key 0.0
    }
    dict set caps $key [expr {[dict get $caps $key] + $value}]
}

# small-signal elements of the three-node model and of equations (8) to (13)
proc gyrator::elements {roles figures} {
    set m3 [dict get $roles m3]
    set m4 [dict get $roles m4]
    set i1 [dict get $roles i1]
    set legs [dict get $roles legs]
    set on [on_leg $legs $figures]
    set pair [lindex $legs $on]

    # lump the on leg's switch end on B and keep each off leg's switch end apart
    set lumped [dict create]
    set selector {}
    set index 0
    foreach other $legs {
        dict set lumped [dict get $other node] [expr {$other eq $pair ? "b" : "off$index"}]
        set switch [dict get $other switch]
        dict set lumped [lindex [dict get $switch nodes] 1] 0
        lappend selector [dict get $other leg path] [dict get $switch path]
        incr index
    }

    # read the conductances
    set elements [dict create]
    foreach {key device quantity} [list gm3 $m3 gm gm4 $m4 gm gds3 $m3 gds gds4 $m4 gds gmb3 $m3 gmbs \
                                      g5 $i1 gds id3 $m3 id id4 $m4 id] {
        dict set elements $key [sum $figures $device $quantity]
    }
    set ron [expr {1.0 / [sum $figures [dict get $pair switch] gds]}]
    set leg [sum $figures [dict get $pair leg] rhead rbody]
    dict set elements ron $ron
    dict set elements leg $leg
    dict set elements rf [expr {$leg + $ron}]
    dict set elements ra [sum $figures [dict get $roles ra] rhead rbody]
    dict set elements code_leg [dict get $pair leg path]

    # take Cgs to the source and body together, which both devices tie
    dict set elements cgs3 [expr {[sum $figures $m3 cgso cgbo] - [sum $figures $m3 cgs cgb]}]
    dict set elements cgs4 [expr {[sum $figures $m4 cgso cgbo] - [sum $figures $m4 cgs cgb]}]

    # sum the capacitance lumps of every device between model nodes
    set caps [dict create]
    foreach key {0-a 0-b 0-c a-b a-c b-c} {
        dict set caps $key 0.0
    }
    set parts [dict create mim 0.0 selector_b 0.0 selector_c 0.0]
    set devices [list $m3 $m4 $i1 [dict get $roles cb] [dict get $roles ra]]
    foreach other $legs {
        lappend devices [dict get $other leg] [dict get $other switch]
    }
    foreach device $devices {
        set nodes {}
        foreach node [dict get $device nodes] {
            lappend nodes [place $node $lumped]
        }
        set before $caps
        switch [kind [dict get $device model]] {
            mos {
                lassign $nodes drain gate source body
                add_cap caps $gate $source [expr {[sum $figures $device cgso] - [sum $figures $device cgs]}]
                add_cap caps $gate $drain [expr {[sum $figures $device cgdo] - [sum $figures $device cgd]}]
                add_cap caps $gate $body [expr {[sum $figures $device cgbo] - [sum $figures $device cgb]}]
                add_cap caps $drain $body [expr {[sum $figures $device capbd] - [sum $figures $device cdb]}]
                add_cap caps $source $body [expr {[sum $figures $device capbs] - [sum $figures $device csb]}]
            }
            res {
                lassign $nodes end0 end1 body
                add_cap caps $end0 $body [sum $figures $device c0]
                add_cap caps $end1 $body [sum $figures $device c1]
            }
            mim {
                lassign $nodes top bottom
                set value [sum $figures $device c]
                add_cap caps $top $bottom $value
                dict set parts mim $value
            }
        }
        if {[dict get $device path] in $selector} {
            foreach node {b c} {
                dict set parts selector_$node [expr {[dict get $parts selector_$node] \
                    + [dict get $caps 0-$node] - [dict get $before 0-$node]}]
            }
        }
    }

    # hang each off leg on C as its resistance in series with its switch end
    set off {}
    set index 0
    foreach other $legs {
        if {$other ne $pair} {
            set end off$index
            set capacitance 0.0
            dict for {key value} $caps {
                set ends [split $key -]
                if {$end ni $ends} {
                    continue
                }
                if {"0" ni $ends} {
                    error "gyrator: switch end of leg [dict get $other leg path] couples to a signal node"
                }
                set capacitance [expr {$capacitance + $value}]
            }
            lappend off [list [sum $figures [dict get $other leg] rhead rbody] $capacitance]
        }
        incr index
    }
    foreach {key name} {0-a ca 0-b cb 0-c cc a-b cab a-c cac b-c cbc} {
        dict set elements $name [dict get $caps $key]
    }
    dict set elements off $off
    dict set elements cmim [dict get $parts mim]
    dict set elements csel_b [dict get $parts selector_b]
    dict set elements csel_c [dict get $parts selector_c]
    return $elements
}

# copy named values of a dict into the caller's variables
proc gyrator::fetch {values names} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "gyrator: value $name is missing"
        }
        set value [dict get $values $name]
        if {$name ne "off" && (![string is double -strict $value] || [string match -nocase *n* $value])} {
            error "gyrator: $name = '$value' is not a number"
        }
        upvar 1 $name local
        set local $value
    }
}

# equations (8) to (13) of the paper
proc gyrator::paper {elements} {
    fetch $elements {gm3 gm4 gds3 gds4 cgs3 cgs4 rf}
    foreach name {gm3 gm4 gds3 gds4 cgs3 cgs4 rf} {
        if {[set $name] <= 0} {
            error "gyrator: $name = [set $name] is not positive"
        }
    }

    # Q as equation (12) prints it, although the paper's text and w0 L / Rs give the square root of the factor
    set gain [expr {1.0 + $rf * $gds4}]
    set w0 [expr {sqrt($gm4 * $gm3 / ($cgs4 * $cgs3 * $gain))}]
    return [dict create \
        G [expr {$gds3 + $gm4 / $gain}] \
        Rs [expr {$gds4 / ($gm4 * $gm3)}] \
        L [expr {$cgs3 * $gain / ($gm4 * $gm3)}] \
        C $cgs4 \
        Q [expr {sqrt($gm4 * $gm3 * $cgs3 / ($gds4 * $gds4 * $cgs4)) * $gain}] \
        w0 $w0 \
        fc [expr {$w0 / (2 * acos(-1))}] \
        gain $gain]
}

# input impedance of the paper's equivalent circuit with R_A beside it
proc gyrator::paper_z {paper ra frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    fetch $paper {G Rs L C}
    set branch [cdiv {1.0 0.0} [list $Rs [expr {$w * $L}]]]
    set y [cadd $branch [list [expr {$G + 1.0 / $ra}] [expr {$w * $C}]]]
    return [cdiv {1.0 0.0} $y]
}

# input impedance at node A of the three-node model
proc gyrator::nodal_z {elements frequency} {
    return [lindex [nodal_voltages $elements $frequency] 0]
}

# voltages of nodes A, B and C of the three-node model for 1 A into node A
proc gyrator::nodal_voltages {elements frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    fetch $elements {gm3 gm4 gds3 gds4 g5 rf ra ca cb cc cab cac cbc off}
    set gf [expr {1.0 / $rf}]
    set legs {0.0 0.0}
    foreach branch $off {
        lassign $branch resistance capacitance
        set legs [cadd $legs [cdiv [list 0.0 [expr {$w * $capacitance}]] [list 1.0 [expr {$w * $resistance * $capacitance}]]]]
    }
    set matrix [list \
        [list [list [expr {1.0 / $ra + $gm3 + $gds3}] [expr {$w * ($ca + $cab + $cac)}]] \
              [list 0.0 [expr {-$w * $cab}]] \
              [list [expr {-$gm3}] [expr {-$w * $cac}]]] \
        [list [list $gm4 [expr {-$w * $cab}]] \
              [list [expr {$gds4 + $g5 + $gf}] [expr {$w * ($cb + $cab + $cbc)}]] \
              [list [expr {-$gf}] [expr {-$w * $cbc}]]] \
        [list [list 0.0 [expr {-$w * $cac}]] \
              [list [expr {-$gf}] [expr {-$w * $cbc}]] \
              [list [expr {$gf + [lindex $legs 0]}] [expr {$w * ($cc + $cac + $cbc) + [lindex $legs 1]}]]]]
    return [solve $matrix {{1.0 0.0} {0.0 0.0} {0.0 0.0}}]
}

# complex arithmetic on {re im} pairs
proc gyrator::cadd {x y} {
    list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]
}
proc gyrator::csub {x y} {
    list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]
}
proc gyrator::cmul {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}
proc gyrator::cdiv {x y} {
    lassign $x a b
    lassign $y c d
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0} {
        error "gyrator: division by zero"
    }
    list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]
}
proc gyrator::cabs {x} {
    expr {hypot([lindex $x 0], [lindex $x 1])}
}

# solve a complex linear system by elimination with partial pivoting
proc gyrator::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[cabs [lindex $matrix $row $column]] > [cabs [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        if {[cabs [lindex $matrix $pivot $column]] == 0} {
            error "gyrator: singular nodal matrix"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [cdiv [lindex $matrix $row $column] [lindex $matrix $column $column]]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [csub [lindex $matrix $row $k] [cmul $factor [lindex $matrix $column $k]]]
            }
            lset vector $row [csub [lindex $vector $row] [cmul $factor [lindex $vector $column]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set total [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set total [csub $total [cmul [lindex $matrix $row $k] [lindex $result $k]]]
        }
        lset result $row [cdiv $total [lindex $matrix $row $row]]
    }
    return $result
}

# |Z| of a model over the frequencies of a curve
proc gyrator::model_curve {command frequencies} {
    set curve {}
    foreach frequency $frequencies {
        lappend curve [list $frequency [cabs [{*}$command $frequency]]]
    }
    return $curve
}

# read the .ac data that the bench writes: frequency, real and imaginary part of v(a)
proc gyrator::read_curve {path} {
    if {![file exists $path]} {
        error "gyrator: ac data $path not found"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set curve {}
    set header 0
    set previous 0.0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {![string match frequency* $line]} {
                error "gyrator: $path does not begin with the frequency header"
            }
            set header 1
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "gyrator: $path: cannot read '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *n* $word]} {
                error "gyrator: $path: '$word' is not a number"
            }
        }
        lassign $words frequency real imaginary
        if {$frequency <= $previous} {
            error "gyrator: $path: frequency $frequency does not rise"
        }
        set previous $frequency
        lappend curve [list $frequency [expr {hypot($real, $imaginary)}]]
    }
    if {[llength $curve] < 3} {
        error "gyrator: $path holds [llength $curve] points, too few for a peak"
    }
    return $curve
}

# frequency and height of the greatest |Z|, refined by a parabola on log frequency
proc gyrator::peak {curve} {
    set count [llength $curve]
    if {$count < 3} {
        error "gyrator: $count points are too few for a peak"
    }
    set best 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $curve $index 1] > [lindex $curve $best 1]} {
            set best $index
        }
    }
    if {$best == 0 || $best == $count - 1} {
        error "gyrator: |Z| peaks at the sweep edge ([lindex $curve $best 0] Hz)"
    }
    lassign [lindex $curve [expr {$best - 1}]] f0 y0
    lassign [lindex $curve $best] f1 y1
    lassign [lindex $curve [expr {$best + 1}]] f2 y2
    set u0 [expr {log($f0 / $f1)}]
    set u2 [expr {log($f2 / $f1)}]
    set a [expr {(($y0 - $y1) / $u0 - ($y2 - $y1) / $u2) / ($u0 - $u2)}]
    set b [expr {($y0 - $y1) / $u0 - $a * $u0}]
    if {$a >= 0} {
        return [list $f1 $y1]
    }
    set u [expr {-$b / (2 * $a)}]
    return [list [expr {$f1 * exp($u)}] [expr {$y1 - $b * $b / (4 * $a)}]]
}

# -3 dB frequencies either side of the peak, interpolated on log frequency
proc gyrator::bandwidth {curve} {
    lassign [peak $curve] fc top
    set level [expr {$top / sqrt(2)}]
    set count [llength $curve]
    set middle 0
    while {[lindex $curve $middle 0] < $fc} {
        incr middle
    }
    set edges {}
    foreach {step side} {-1 lower 1 upper} {
        set index [expr {$step < 0 ? $middle - 1 : $middle}]
        while {$index >= 0 && $index < $count && [lindex $curve $index 1] >= $level} {
            incr index $step
        }
        if {$index < 0 || $index >= $count} {
            error "gyrator: the $side skirt stays above -3 dB to the sweep edge"
        }
        lassign [lindex $curve $index] fa ya
        lassign [lindex $curve [expr {$index - $step}]] fb yb
        set share [expr {($level - $ya) / ($yb - $ya)}]
        lappend edges [expr {$fa * pow($fb / $fa, $share)}]
    }
    return $edges
}

# centre, peak |Z| and Q of a curve
proc gyrator::measure {curve} {
    lassign [peak $curve] fc top
    lassign [bandwidth $curve] lower upper
    return [dict create fc $fc z $top q [expr {$fc / ($upper - $lower)}] lower $lower upper $upper]
}

# signed error of a model against .ac, in percent
proc gyrator::error_pct {model reference} {
    foreach value [list $model $reference] {
        if {![string is double -strict $value]} {
            error "gyrator: '$value' is not a number"
        }
    }
    if {$reference <= 0} {
        error "gyrator: reference $reference is not positive"
    }
    return [expr {100.0 * ($model - $reference) / $reference}]
}

# fc error within the bound, or an error
proc gyrator::check_fc {model reference} {
    variable limit
    set error [error_pct $model $reference]
    if {abs($error) > $limit} {
        error [format "gyrator: fc is %+.2f %% off .ac, past the %g %% bound" $error $limit]
    }
    return $error
}

# model frequencies: the bench's sweep carried on past its end, where the equations peak
proc gyrator::frequencies {} {
    variable sweep
    variable model_stop
    lassign $sweep points start
    set frequencies {}
    set steps [expr {round($points * log10($model_stop / $start))}]
    for {set step 0} {$step <= $steps} {incr step} {
        lappend frequencies [expr {$start * pow(10.0, double($step) / $points)}]
    }
    return $frequencies
}

# both models against one .ac curve
proc gyrator::compare {elements curve} {
    set frequencies [frequencies]
    set paper [paper $elements]
    set bare $elements
    dict set bare cb 0.0
    return [dict create \
        elements $elements paper $paper \
        ac [measure $curve] \
        equations [measure [model_curve [list gyrator::paper_z $paper [dict get $elements ra]] $frequencies]] \
        nodal [measure [model_curve [list gyrator::nodal_z $elements] $frequencies]] \
        bare [measure [model_curve [list gyrator::nodal_z $bare] $frequencies]]]
}

# run the bench for one band code and compare
proc gyrator::run_case {work name netlist code} {
    variable root
    set in [open $netlist]
    set text [read $in]
    close $in
    set roles [roles [flatten [parse_netlist $text] gyrator]]
    set in [open [file join $root benches gyrator zin.sp]]
    set template [read $in]
    close $in
    set data $name.data
    file delete -force [file join $work $data]
    set deck [deck $template [spice::kit_library] [file normalize $netlist] $roles $code $data]
    set output [spice::run $work $name $deck]
    set figures [spice::figures $output]
    set result [compare [elements $roles $figures] [read_curve [file join $work $data]]]
    dict set result output $output
    dict set result data [file join $work $data]
    return $result
}
