# ---------------------------------------------------------------------------
# wire.tcl -- placement, metal paths and via stacks for layout scripts
# ---------------------------------------------------------------------------

# These draw into the current edit cell, in um, and check their arguments
# first like the generators do.

namespace eval tiles {
    variable metals {metal1 metal2 metal3 metal4 metal5}
    variable vias   {via1 via2 via3 via4}

    # pins of every cell drawn in this session, by cell name
    variable cells {}
}

# ---------------------------------------------------------------------------
# placement
# ---------------------------------------------------------------------------

proc tiles::place_args {cell x y rest} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "tiles::place: cell '$cell' was not drawn by a tiles generator in this session"
    }
    lassign [point_list place [list $x $y $x $y]] xn yn

    set instance ""
    if {[llength $rest] && ![string match -* [lindex $rest 0]]} {
        set rest [lassign $rest instance]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $instance]} {
            error "tiles::place: instance name '$instance' must be a letter or underscore followed by letters, digits or underscores"
        }
    }
    set options [options place {{-flip none}} $rest]
    set flip [choice place -flip [dict get $options flip] {none x y}]
    return [list $xn $yn $instance $flip]
}

# tiles::place CELL X Y ?INSTANCE? ?-flip x|y?: an instance of CELL with
# its lower left corner at X Y, mirrored about a vertical axis (-flip x)
# or a horizontal one (-flip y).  Returns the cell's pins moved to where
# they now are.
proc tiles::place {cell x y args} {
    variable cells
    lassign [place_args $cell $x $y $args] xn yn instance flip
    box_um $xn $yn $xn $yn
    getcell $cell

    # getcell leaves the new instance selected and the box on its bounds;
    # sideways and upsidedown flip it in place
    lassign [box values] bx1 by1 bx2 by2
    set width  [expr {[nm $bx2] - [nm $bx1]}]
    set height [expr {[nm $by2] - [nm $by1]}]
    switch $flip {
        x {sideways}
        y {upsidedown}
    }
    if {$instance ne ""} {
        identify $instance
    }

    set result {}
    dict for {pin box} [dict get $cells $cell] {
        lassign $box layer x1 y1 x2 y2
        lassign [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]] x1 y1 x2 y2
        if {$flip eq "x"} {
            lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
        } elseif {$flip eq "y"} {
            lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
        }
        dict set result $pin [list $layer [um [expr {$x1 + $xn}]] [um [expr {$y1 + $yn}]] \
                                          [um [expr {$x2 + $xn}]] [um [expr {$y2 + $yn}]]]
    }
    return $result
}

proc tiles::point_list {gen points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "tiles::$gen: points '$points' must be at least two x y pairs"
    }
    set result {}
    foreach value $points {
        if {![string is double -strict $value]} {
            error "tiles::$gen: point coordinate $value is not a number"
        }
        set nm [expr {round($value * 1000.0)}]
        if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % 5} {
            error "tiles::$gen: point coordinate $value is off the 5 nm grid"
        }
        lappend result [expr {int($nm)}]
    }
    return $result
}

# tiles::wire LAYER WIDTH {x1 y1 x2 y2 ...}: a Manhattan path, each
# segment WIDTH wide and carried WIDTH/2 past its end points.
proc tiles::wire_args {layer width points} {
    variable metals
    choice wire layer $layer $metals
    set nm [length wire width $width]
    set minimum [expr {$layer eq "metal1" ? 160 : 200}]
    if {$nm < $minimum} {
        error "tiles::wire: width $width is under the minimum width [um $minimum] um of $layer"
    }
    if {$nm % 10} {
        error "tiles::wire: width $width is off the 10 nm grid that a centred path needs"
    }
    set coords [point_list wire $points]
    foreach {x1 y1} [lrange $coords 0 end-2] {x2 y2} [lrange $coords 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            error "tiles::wire: segment from [um $x1] [um $y1] to [um $x2] [um $y2] is not horizontal or vertical"
        }
    }
    return [list $layer $nm $coords]
}

proc tiles::wire {layer width points} {
    lassign [wire_args $layer $width $points] layer nm coords
    set half [expr {$nm / 2}]
    set pairs [lrange $coords 0 end]
    for {set i 0} {$i + 3 < [llength $pairs]} {incr i 2} {
        lassign [lrange $pairs $i [expr {$i + 3}]] x1 y1 x2 y2
        box_um [expr {min($x1,$x2) - $half}] [expr {min($y1,$y2) - $half}] \
               [expr {max($x1,$x2) + $half}] [expr {max($y1,$y2) + $half}]
        paint $layer
    }
}

# tiles::via X Y FROM TO: a via stack centred on X Y between two metals,
# with a pad on every metal that meets the minimum area.
proc tiles::via_args {x y from to} {
    variable metals
    choice via from $from $metals
    choice via to $to $metals
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low == $high} {
        error "tiles::via: from $from and to $to are the same metal"
    }
    if {$low > $high} {lassign [list $high $low] low high}
    lassign [point_list via [list $x $y $x $y]] xn yn
    return [list $xn $yn $low $high]
}

proc tiles::via {x y from to} {
    variable metals
    variable vias
    lassign [via_args $x $y $from $to] xn yn low high
    for {set k $low} {$k <= $high} {incr k} {
        box_um [expr {$xn - 190}] [expr {$yn - 190}] [expr {$xn + 190}] [expr {$yn + 190}]
        paint [lindex $metals $k]
    }
    for {set k $low} {$k < $high} {incr k} {
        box_um [expr {$xn - 100}] [expr {$yn - 100}] [expr {$xn + 100}] [expr {$yn + 100}]
        paint [lindex $vias $k]
    }
}
