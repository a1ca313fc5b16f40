# Drawing helpers
namespace eval assora {
    variable grid 5
}

# convert nanometres to Magic internal units (5 nm grid)
proc assora::iu {nm} {
    variable grid
    set value [expr {round(double($nm))}]
    if {$value % $grid != 0} {
        error "coordinate $nm nm is off the $grid nm grid"
    }
    return [expr {$value / $grid}]
}

# round a length in nm up to the grid
proc assora::ongrid {nm} {
    variable grid
    return [expr {int(ceil(double($nm) / $grid - 1e-9)) * $grid}]
}

proc assora::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# label a port on metal and make it a port
proc assora::pin {name layer x1 y1 x2 y2 {index ""}} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    } else {
        port make
    }
}

# place an instance with its lower-left corner at x y
proc assora::place {cell instance x y {orient ""}} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    if {$orient eq ""} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
    identify $instance
    return $instance
}

# start a fresh cell
proc assora::newcell {name} {
    load $name -silent
    select top cell
    erase *
    catch {cellname delete $name}
    load $name -silent
}

# mcon stack from li to metal1 over a rectangle of li
proc assora::li_m1 {x1 y1 x2 y2} {
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 30}] [expr {$y1 - 60}] [expr {$x2 + 30}] [expr {$y2 + 60}]
}
