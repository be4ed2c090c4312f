# ---------------------------------------------------------------------------
# tiles.tcl -- layout primitives for IHP SG13G2, package core
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide tiles 0.1

namespace eval tiles {
    variable here [file dirname [file normalize [info script]]]

    # kit limits of the generated devices (um), for MOS the range of the
    # hv models per finger
    variable kit {
        nmos {model sg13_hv_nmos wmin 0.30 wmax 10.0 lmin 0.45 lmax 10.0}
        pmos {model sg13_hv_pmos wmin 0.30 wmax 10.0 lmin 0.40 lmax 10.0}
        cmim {model cap_cmim     wmin 2.0  lmin 2.0  wmax 30.0 lmax 30.0}
        rppd {model rppd         wmin 0.5  lmin 0.5}
    }

    # shapes of the cell being built: {layer x1 y1 x2 y2} in nm
    variable shapes {}
    variable ports  {}

    # Paint order matters: contacts and vias go over the metal and
    # diffusion that they join, so that Magic keeps the contact type.
    variable order {
        nwell
        hvndiff hvpdiff hvpsd hvnsd
        poly
        metal1 metal2 metal3 metal4 metal5 metal6
        hvndc hvpdc hvpsc hvnsc pc
        via1 via2 via3 via4 via5
    }
}

# ---------------------------------------------------------------------------
# argument checks
# ---------------------------------------------------------------------------

# Parse "-option value" pairs against a spec of {option default}.  A
# default of {} marks the option as required.
proc tiles::options {gen spec arglist} {
    set known {}
    set result {}
    foreach entry $spec {
        lassign $entry option default
        lappend known $option
        if {$default ne {}} {
            dict set result [string range $option 1 end] $default
        }
    }

    if {[llength $arglist] % 2} {
        set last [lindex $arglist end]
        if {$last in $known} {
            error "tiles::$gen: option $last has no value"
        }
        error "tiles::$gen: arguments must be -option value pairs, got '$last' alone"
    }

    set given {}
    foreach {option value} $arglist {
        if {$option ni $known} {
            error "tiles::$gen: unknown option $option (known: [join $known {, }])"
        }
        if {$option in $given} {
            error "tiles::$gen: option $option is given twice"
        }
        lappend given $option
        dict set result [string range $option 1 end] $value
    }

    foreach entry $spec {
        lassign $entry option default
        if {$default eq {} && $option ni $given} {
            error "tiles::$gen: missing required option $option"
        }
    }
    return $result
}

proc tiles::check_name {gen name} {
    if {$name eq {}} {
        error "tiles::$gen: NAME is missing"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "tiles::$gen: NAME '$name' must be a letter or underscore followed by letters, digits or underscores"
    }
}

# A length in um: a finite positive number on the drawing grid.  Returns nm.
proc tiles::length {gen option value {step 5}} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) > 1e6} {
        error "tiles::$gen: $option $value is not a number"
    }
    if {$value <= 0} {
        error "tiles::$gen: $option $value must be positive"
    }
    set nm [expr {$value * 1000.0}]
    set snapped [expr {round($nm / $step) * $step}]
    if {abs($nm - $snapped) > 1e-6 * max(1.0, abs($nm))} {
        if {$step == 5} {
            error "tiles::$gen: $option $value is off the 5 nm grid"
        }
        error "tiles::$gen: $option $value is off the $step nm grid"
    }
    return [expr {int($snapped)}]
}

proc tiles::count {gen option value min {max {}}} {
    if {![string is integer -strict $value]} {
        error "tiles::$gen: $option $value is not an integer"
    }
    if {$value < $min} {
        error "tiles::$gen: $option $value is under the minimum of $min"
    }
    if {$max ne {} && $value > $max} {
        error "tiles::$gen: $option $value is over the maximum of $max"
    }
    return [expr {int($value)}]
}

proc tiles::choice {gen option value choices} {
    if {$value ni $choices} {
        error "tiles::$gen: $option $value is not one of [join $choices {, }]"
    }
    return $value
}

# Kit minimum (and maximum) of a device dimension; nm is the checked value.
proc tiles::kit_limit {gen option nm type dimension} {
    variable kit
    set model [dict get $kit $type model]
    set value [um $nm]
    set min [nm [dict get $kit $type ${dimension}min]]
    set name [expr {$dimension eq "w" ? "width" : "length"}]
    if {$nm < $min} {
        error "tiles::$gen: $option $value is under the minimum $name [um $min] um of $model"
    }
    if {[dict exists $kit $type ${dimension}max]} {
        set max [nm [dict get $kit $type ${dimension}max]]
        if {$nm > $max} {
            error "tiles::$gen: $option $value is over the maximum $name [um $max] um of $model"
        }
    }
}

# Range of the hv models for one finger of an nmos or pmos.  nm is the
# finger width or length; given is how the option led to it, when the
# finger is not the option's own value.
proc tiles::model_limit {gen option nm type dimension {given {}}} {
    variable kit
    set model [dict get $kit $type model]
    set min [nm [dict get $kit $type ${dimension}min]]
    set max [nm [dict get $kit $type ${dimension}max]]
    if {$nm >= $min && $nm <= $max} return

    if {$given eq {}} {
        set given "$option [um $nm] is"
    } else {
        set given "$given gives fingers of [um $nm] um,"
    }
    set side [expr {$nm < $min ? "under" : "over"}]
    set range "[format %.2f [expr {$min / 1000.0}]] to [um $max] um"
    error "tiles::$gen: $given $side the hv model range $range of $model"
}

# ---------------------------------------------------------------------------
# units
# ---------------------------------------------------------------------------

proc tiles::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "" || $text eq "-0"} {set text 0}
    return $text
}

proc tiles::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

# ---------------------------------------------------------------------------
# shape list
# ---------------------------------------------------------------------------

proc tiles::begin {} {
    variable shapes {}
    variable ports  {}
}

proc tiles::rect {layer x1 y1 x2 y2} {
    variable shapes
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    if {$x1 == $x2 || $y1 == $y2} return
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

proc tiles::terminal {name layer x1 y1 x2 y2} {
    variable ports
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    lappend ports [list $name $layer $x1 $y1 $x2 $y2]
}

# Bounding box of the shapes, optionally of some layers only.
proc tiles::extent {{layers {}}} {
    variable shapes
    set box {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layers ne {} && $layer ni $layers} continue
        if {$box eq {}} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1,$x1)}] [expr {min($by1,$y1)}] \
                          [expr {max($bx2,$x2)}] [expr {max($by2,$y2)}]]
        }
    }
    return $box
}

# Move every shape and port so that the lower left corner is at 0 0.
proc tiles::normalise {} {
    variable shapes
    variable ports
    lassign [extent] x0 y0
    set moved {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        lappend moved [list $layer [expr {$x1-$x0}] [expr {$y1-$y0}] \
                                   [expr {$x2-$x0}] [expr {$y2-$y0}]]
    }
    set shapes $moved
    set moved {}
    foreach item $ports {
        lassign $item name layer x1 y1 x2 y2
        lappend moved [list $name $layer [expr {$x1-$x0}] [expr {$y1-$y0}] \
                                         [expr {$x2-$x0}] [expr {$y2-$y0}]]
    }
    set ports $moved
}

# Pin dictionary {NAME {layer llx lly urx ury}} in um.
proc tiles::pins {} {
    variable ports
    set result {}
    foreach item $ports {
        lassign $item name layer x1 y1 x2 y2
        if {[dict exists $result $name]} continue
        dict set result $name [list $layer [um $x1] [um $y1] [um $x2] [um $y2]]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Magic side
# ---------------------------------------------------------------------------

proc tiles::box_um {x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
}

# Open NAME as the edit cell and clear it, or create it.
proc tiles::open_cell {name} {
    variable previous [cellname list window]
    load $name
    box values -10000um -10000um 10000um 10000um
    select area
    delete
}

# Paint the shape list into the edit cell, label the ports, and return to
# the cell that was loaded before.
proc tiles::emit {} {
    variable ports
    paint_shapes

    set index 0
    set done {}
    foreach item $ports {
        lassign $item pin layer x1 y1 x2 y2
        if {$pin in $done} continue
        lappend done $pin
        box_um $x1 $y1 $x2 $y2
        label $pin c $layer
        port make [incr index]
    }

    lassign [extent] x1 y1 x2 y2
    fixed_bbox $x1 $y1 $x2 $y2
    finish_cell
}

proc tiles::paint_shapes {} {
    variable shapes
    variable order
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} {
            error "tiles: no paint order for layer [lindex $shape 0]"
        }
    }
    foreach layer $order {
        foreach shape $shapes {
            if {[lindex $shape 0] ne $layer} continue
            lassign $shape layer x1 y1 x2 y2
            box_um $x1 $y1 $x2 $y2
            paint $layer
        }
    }
}

proc tiles::fixed_bbox {x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    property FIXED_BBOX [box values]
}

proc tiles::finish_cell {} {
    variable previous
    if {[info exists previous] && $previous ne "" && $previous ne "(UNNAMED)"
            && [cellname list exists $previous] ne "0"} {
        load $previous
    }
    box values 0 0 0 0
}

# ---------------------------------------------------------------------------
# GDS write step
# ---------------------------------------------------------------------------

# Write NAME and its subcells to FILE, then add EXTBlock over every rppd
# body and clear the timestamps.  Magic's GDS output leaves out EXTBlock
# (111/0), which the kit's KLayout deck requires over rppd (Rppd.d), so a
# KLayout script adds it.
proc tiles::write_gds {name file} {
    set previous [cellname list window]
    load $name
    gds write $file
    if {$previous ne "" && $previous ne $name && $previous ne "(UNNAMED)"} {
        load $previous
    }
    fix_gds $file
}

proc tiles::fix_gds {file} {
    variable here
    global env
    set python python3
    if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}
    exec $python [file join $here gdsfix.py] $file
}

# ---------------------------------------------------------------------------
# generators
# ---------------------------------------------------------------------------

foreach part {rows device pair mirror ring wire} {
    source [file join $tiles::here $part.tcl]
}
unset part
