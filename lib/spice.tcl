# ngspice runner
namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Lines that void a run. A recovered operating point prints "gmin stepping
    # failed" before it converges, so a bare "failed" is not among them.
    variable failures {
        {^\s*(error|fatal)\M}
        {\maborted\M}
        {interrupted due to error}
        {\mis not positive\M}
        {could not find a valid modelname}
        {is not available or has zero length}
        {no such vector}
        {unknown (subckt|model)}
        {unable to find definition of model}
        {can't find model}
        {singular matrix}
        {timestep too small}
        {=\s*failed\M}
    }
}

# one of signoff's settings from the environment
proc spice::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# kit library and init
proc spice::kit_library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "spice: PDK_ROOT is not set"
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} {
        error "spice: kit library $lib not found"
    }
    return $lib
}
proc spice::kit_init {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "spice: PDK_ROOT is not set"
    }
    set init [file join $env(PDK_ROOT) sky130A libs.tech combined spinit]
    if {![file exists $init]} {
        error "spice: kit init $init not found"
    }
    return $init
}

# write the kit's init with one model thread
#
# ngspice-45 evaluates BSIM4 on two threads unless told otherwise, and
# parallel runs then share the cores unevenly.
proc spice::write_init {folder} {
    set in [open [kit_init]]
    set text [read $in]
    close $in
    set out [open [file join $folder .spiceinit] w]
    puts -nonewline $out $text
    puts $out "set num_threads=1"
    close $out
}

# run one deck in its own folder
proc spice::run {folder name deck} {
    file mkdir $folder
    write_init $folder
    set path [file join $folder $name.sp]
    set out [open $path w]
    puts $out $deck
    close $out

    # simulate
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log

    # judge the output
    if {$failed} {
        if {[catch {check $output $name} message]} {
            error "spice: ngspice failed on $path: $message"
        }
        set lines [lsearch -all -inline -not -regexp [split $output \n] {^\s*$}]
        error "spice: ngspice failed on $path: [lindex $lines end]"
    }
    check $output $name
    return $output
}

# raise on lines that void a run
proc spice::check {output name} {
    variable failures
    set found {}
    foreach line [split $output \n] {
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    if {[llength $found] > 0} {
        error "spice: $name: [join [lrange $found 0 2] {; }]"
    }
    return $output
}

# parse "name = number" lines
proc spice::figures {output} {
    set figures [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![regexp $number $value] || [catch {expr {abs(double($value)) < 1e300}} finite] || !$finite} {
                error "spice: figure $name is not a number: '$value'"
            }
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

# fetch a required figure
proc spice::figure {figures name} {
    set key [string tolower $name]
    if {![dict exists $figures $key]} {
        error "spice: figure $name missing from the output"
    }
    return [dict get $figures $key]
}

# compose a model header for any process and res/cap corner
#
# The kit's sections pair ss and ff with nominal R and C only, so a corner
# such as ss with high R and C is built here with the same includes in the
# same order as a section of the kit library (ss, hh), with absolute paths
# because the includes of a section are relative to the library file.
proc spice::corner_header {process res cap} {
    if {$process ni {tt ss ff sf fs}} {
        error "spice: unknown process corner '$process'"
    }
    foreach {kind value} [list res $res cap $cap] {
        if {$value ni {nom low high}} {
            error "spice: unknown $kind corner '$value'"
        }
    }
    set root [file dirname [kit_library]]

    # set the switches as in every kit section
    set lines [list "* $process FETs, $res R, $cap C"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }

    # include the corner parameters
    set files [list continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice continuous/parameters_cap_$cap.spice]

    # include the continuous models
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$name.spice
    }

    # include the discrete models, named typical for nominal in the kit
    set rescap [string map {nom typical} "res_${res}__cap_$cap"]
    if {$res eq "nom" || $cap eq "nom"} {
        if {$res ne $cap} {
            error "spice: the kit has no discrete models for $res R with $cap C"
        }
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice

    foreach name $files {
        set path [file join $root $name]
        if {![file exists $path]} {
            error "spice: kit file $path not found"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}
