# ---------------------------------------------------------------------------
# rows.tcl -- finger rows, gate pads, risers and taps for MOS tiles
# ---------------------------------------------------------------------------

# All geometry here is in integer nm.  A row is a set of diffusion islands
# whose fingers run vertically; every contact column is joined to its net
# by a metal1 riser that ends on a horizontal metal2 bus (a level), and
# every gate by a poly contact pad on the level of its net.

# The tap is 0.36 um wide rather than the 0.30 um that a contact needs,
# because the ThickGateOx over a lone side of a ring is the tap plus 0.27 um
# each way and must be 0.86 um wide (TGO.f).

namespace eval tiles {
    variable rule {
        contact      160
        diff_enclose  70
        gate_contact 190
        dog_contact  220
        dog_height   300
        end_cap      180
        island_gap   210
        riser        210
        metal1_space 180
        via          200
        via_space    210
        bus          300
        bus_pitch    550
        first_level  420
        tap          360
        tap_gap      300
        well_enclose 620
    }
}

proc tiles::rule {name} {
    variable rule
    return [dict get $rule $name]
}

proc tiles::layers {type} {
    if {$type eq "nmos"} {
        return {diff hvndiff contact hvndc tap hvpsd tap_contact hvpsc well {}}
    }
    return {diff hvpdiff contact hvpdc tap hvnsd tap_contact hvnsc well nwell}
}

# Contact-to-gate distance and finger pitch for width w and length l.
proc tiles::finger {w l} {
    if {$w < [rule dog_height]} {
        set gc [rule dog_contact]
    } else {
        set gc [rule gate_contact]
    }
    return [dict create gc $gc pitch [expr {$l + 2 * $gc}]]
}

# ---------------------------------------------------------------------------
# rows
# ---------------------------------------------------------------------------

# Draw a row of islands.  Each island is {x0 contacts gates}: x0 is the
# centre of its first contact, contacts and gates are lists of net names.
# Returns a dict with the row's y range and its contact and gate records.
proc tiles::row {type islands yb w l} {
    set layer   [layers $type]
    set diff    [dict get $layer diff]
    set cut     [dict get $layer contact]
    set finger  [finger $w $l]
    set gc      [dict get $finger gc]
    set pitch   [dict get $finger pitch]
    set half    [expr {[rule contact] / 2}]
    set enclose [rule diff_enclose]
    set end     [expr {$half + $enclose}]
    set yt      [expr {$yb + $w}]
    set riser   [expr {[rule riser] / 2}]

    # contact strip, with a dogbone where the finger is too narrow
    set dogbone [expr {$w < [rule dog_height]}]
    if {$dogbone} {
        set grow [expr {[rule dog_height] - $w}]
        set below [expr {($grow / 2 / 5) * 5}]
        set above [expr {$grow - $below}]
        set db1 [expr {$yb - $below}]
        set db2 [expr {$yt + $above}]
    } else {
        set db1 $yb
        set db2 $yt
    }
    set cs1 [expr {$db1 + $enclose}]
    set cs2 [expr {$db2 - $enclose}]

    set contacts {}
    set gates {}
    foreach island $islands {
        lassign $island x0 nets gatenets
        set n [llength $gatenets]
        set xl [expr {$x0 - $end}]
        set xr [expr {$x0 + $n * $pitch + $end}]
        rect $diff $xl $yb $xr $yt

        for {set k 0} {$k <= $n} {incr k} {
            set x [expr {$x0 + $k * $pitch}]
            # A 5 nm shortfall grows the top edge alone, so the test is
            # on the width and not on the lower edge.
            if {$dogbone} {
                rect $diff [expr {$x - $end}] $db1 [expr {$x + $end}] $db2
            }
            rect $cut [expr {$x - $half}] $cs1 [expr {$x + $half}] $cs2
            rect metal1 [expr {$x - $riser}] [expr {$cs1 - 50}] \
                        [expr {$x + $riser}] [expr {$cs2 + 50}]
            lappend contacts [list $x [lindex $nets $k] $cs1 $cs2]
        }
        for {set k 0} {$k < $n} {incr k} {
            set g1 [expr {$x0 + $k * $pitch + $gc}]
            set g2 [expr {$g1 + $l}]
            rect poly $g1 [expr {$yb - [rule end_cap]}] $g2 [expr {$yt + [rule end_cap]}]
            lappend gates [list $g1 $g2 [lindex $gatenets $k]]
        }
    }
    return [dict create yb $yb yt $yt contacts $contacts gates $gates]
}

# Centre of bus level k (1 is nearest) above or below a row.
proc tiles::level {row side k} {
    set offset [expr {[rule first_level] + ($k - 1) * [rule bus_pitch]}]
    if {$side eq "above"} {
        return [expr {[dict get $row yt] + $offset}]
    }
    return [expr {[dict get $row yb] - $offset}]
}

# ---------------------------------------------------------------------------
# routing pieces
# ---------------------------------------------------------------------------

proc tiles::via1 {x y} {
    set half [expr {[rule via] / 2}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tiles::bus {y x1 x2} {
    set half [expr {[rule bus] / 2}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Metal1 y range of a pad or strap on level y, on the given side of a row.
proc tiles::pad_span {side y} {
    if {$side eq "above"} {
        return [list [expr {$y - 330}] [expr {$y + 145}]]
    }
    return [list [expr {$y - 145}] [expr {$y + 330}]]
}

# Poly contact pad of a gate on level y.  The poly contact sits on the row
# side of the via, because Magic cannot stack via1 on a poly contact.
proc tiles::gate_pad {row side y gate {via 1}} {
    lassign $gate g1 g2
    set x [expr {$g1 + (($g2 - $g1) / 2 / 5) * 5}]
    if {$side eq "above"} {
        set c1 [expr {$y - 280}]
        set c2 [expr {$y - 120}]
        rect poly $g1 [dict get $row yt] $g2 [expr {$c2 + 70}]
    } else {
        set c1 [expr {$y + 120}]
        set c2 [expr {$y + 280}]
        rect poly $g1 [expr {$c1 - 70}] $g2 [dict get $row yb]
    }
    rect pc [expr {$x - 80}] $c1 [expr {$x + 80}] $c2
    lassign [pad_span $side $y] m1 m2
    rect metal1 [expr {$x - 105}] $m1 [expr {$x + 105}] $m2
    if {$via} {
        via1 $x $y
    }
    return $x
}

# Metal1 riser from a contact column to level y, with a via onto the bus.
proc tiles::riser {side y contact {via 1}} {
    lassign $contact x net cs1 cs2
    set half [expr {[rule riser] / 2}]
    if {$side eq "above"} {
        rect metal1 [expr {$x - $half}] [expr {$cs1 - 50}] [expr {$x + $half}] [expr {$y + 145}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y - 145}] [expr {$x + $half}] [expr {$cs2 + 50}]
    }
    if {$via} {
        via1 $x $y
    }
    return $x
}

# ---------------------------------------------------------------------------
# taps
# ---------------------------------------------------------------------------

# Closed tap ring whose inner edge is the box x1 y1 x2 y2, contacted all
# round and covered with metal1.  Returns the outer box.
proc tiles::tap_ring {diff cut x1 y1 x2 y2 width} {
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    foreach layer [list $diff metal1] {
        rect $layer $ox1 $oy1 $x1 $oy2
        rect $layer $x2 $oy1 $ox2 $oy2
        rect $layer $x1 $oy1 $x2 $y1
        rect $layer $x1 $y2 $x2 $oy2
    }
    set inset [rule diff_enclose]
    set cx1 [expr {$ox1 + $inset}]
    set cy1 [expr {$oy1 + $inset}]
    set cx2 [expr {$ox2 - $inset}]
    set cy2 [expr {$oy2 - $inset}]
    set ix1 [expr {$x1 - $inset}]
    set iy1 [expr {$y1 - $inset}]
    set ix2 [expr {$x2 + $inset}]
    set iy2 [expr {$y2 + $inset}]
    rect $cut $cx1 $cy1 $ix1 $cy2
    rect $cut $ix2 $cy1 $cx2 $cy2
    rect $cut $ix1 $cy1 $ix2 $iy1
    rect $cut $ix1 $iy2 $ix2 $cy2
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Bulk ring around everything drawn so far, with the n-well for pmos.
# Returns the ring's outer box.
proc tiles::bulk_ring {type} {
    set layer [layers $type]
    lassign [extent {hvndiff hvpdiff poly metal1 metal2 pc}] x1 y1 x2 y2
    set gap [rule tap_gap]
    set outer [tap_ring [dict get $layer tap] [dict get $layer tap_contact] \
                   [expr {$x1 - $gap}] [expr {$y1 - $gap}] \
                   [expr {$x2 + $gap}] [expr {$y2 + $gap}] [rule tap]]
    if {$type eq "pmos"} {
        lassign $outer ox1 oy1 ox2 oy2
        set grow [rule well_enclose]
        rect nwell [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] \
                   [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]
    }
    return $outer
}

# Dummy wiring: the contacts and gates of a dummy island go to level y
# without vias, and a metal1 strap on that level joins them to the ring.
proc tiles::dummy_ties {row side y contacts gates} {
    foreach contact $contacts {
        riser $side $y $contact 0
    }
    foreach gate $gates {
        gate_pad $row $side $y $gate 0
    }
}

proc tiles::dummy_strap {side y x1 x2} {
    lassign [pad_span $side $y] m1 m2
    rect metal1 $x1 $m1 $x2 $m2
}
