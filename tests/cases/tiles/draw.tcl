# ---------------------------------------------------------------------------
# draw.tcl -- Magic batch script that draws one sample of each generator
# ---------------------------------------------------------------------------

# Run by tests/tiles_draw.test with TILES_ROOT (the project) and TILES_OUT
# (a folder under build/) set.  Prints one RESULT line for each sample and
# one line for each of the checks further down.

lappend auto_path [file join $env(TILES_ROOT) tiles]
package require tiles

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

# Magic DRC error count of the cell that is loaded.
proc drc_errors {} {
    select top cell
    drc check
    drc catchup
    set errors 0
    foreach {name count} [join [drc listall count]] {
        incr errors $count
    }
    return $errors
}

# Box of the label TEXT in the loaded cell, {} when there is none.
proc label_box {text} {
    box values 0 0 0 0
    if {[catch {findlabel $text}]} {
        return {}
    }
    set box [box values]
    if {$box eq {0 0 0 0}} {
        return {}
    }
    return $box
}

# Node under every metal2 bus of the last generator run that spans the
# whole cell, bottom to top.
proc bus_nodes {cell} {
    load $cell
    lassign [tiles::extent] ex1 ey1 ex2 ey2
    set buses {}
    foreach shape $tiles::shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "metal2" || $x2 - $x1 < $ex2 - $ex1 - 2000} continue
        lappend buses [list [expr {($y1 + $y2) / 2}] [expr {$x1 + 1000}]]
    }
    set nodes {}
    foreach bus [lsort -integer -index 0 -unique $buses] {
        lassign $bus y x
        select clear
        tiles::box_um $x $y [expr {$x + 10}] [expr {$y + 10}]
        select area metal2
        lappend nodes [getnode]
    }
    select clear
    return $nodes
}

# Nets of the drain, gate, source and bulk of every transistor that Magic
# extracts from CELL, with a count of each set.
proc device_nets {cell} {
    load $cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    set channel [open $cell.spice]
    set counts {}
    foreach line [split [read $channel] \n] {
        if {![regexp {^[XM]} $line]} continue
        dict incr counts [lrange $line 1 4]
    }
    close $channel
    return $counts
}

# ---------------------------------------------------------------------------
# generator samples
# ---------------------------------------------------------------------------

set samples {
    td_nmos  device {-type nmos -w 2 -l 0.5 -nf 2}
    td_pmos  device {-type pmos -w 1 -l 0.4}
    td_cmim  device {-type cmim -w 4 -l 3}
    td_rppd  device {-type rppd -w 0.5 -l 4}
    td_pair  pair   {-type pmos -w 1 -l 0.5 -units 2}
    td_mirr  mirror {-type nmos -w 1 -l 1 -ratios {in 1 out 2} -wc 1 -lc 0.5}
    td_mshd  mirror {-type pmos -w 1 -l 0.5 -ratios {in 1 outp 2 outn 2} -wc 1 -lc 0.5 -shields 1}
    td_msh0  mirror {-type nmos -w 0.6 -l 2 -ratios {a 1 b 2} -wc 1 -lc 0.5 -dummies 0 -shields 1}
    td_ring  ring   {-width 6 -height 4}
}

foreach {cell generator arguments} $samples {
    set pins [tiles::$generator $cell {*}$arguments]
    if {$generator eq "mirror"} {
        puts "BUSES $cell [list [bus_nodes $cell]]"
        puts "DEVICES $cell [list [device_nets $cell]]"
    }
    tiles::write_gds $cell [file join $env(TILES_OUT) $cell.gds]
    load $cell
    select top cell
    set bbox [box values]
    set labels {}
    dict for {pin box} $pins {
        dict set labels $pin [label_box $pin]
    }
    set errors [drc_errors]
    puts "RESULT $cell [list pins $pins labels $labels bbox $bbox drc $errors]"
}

# ---------------------------------------------------------------------------
# dogbone rows
# ---------------------------------------------------------------------------

# tiles::row called on its own at finger widths that no generator takes
# any more, with risers to one level and a bulk ring, so that the cell
# is complete enough for DRC.
set rows {
    td_dog1 nmos 0.295 0.45
    td_dog2 pmos 0.295 0.4
    td_dog3 pmos 0.155 0.4
}

foreach {cell type w l} $rows {
    tiles::begin
    set wn [tiles::nm $w]
    set ln [tiles::nm $l]
    set pitch [dict get [tiles::finger $wn $ln] pitch]
    set step [expr {[tiles::rule contact] + 2 * [tiles::rule diff_enclose] + [tiles::rule island_gap]}]
    set second [expr {2 * $pitch + $step}]
    set row [tiles::row $type [list [list 0 {A B A} {G G}] [list $second {C D} {H}]] 0 $wn $ln]
    set y [tiles::level $row above 1]
    foreach contact [dict get $row contacts] {
        tiles::riser above $y $contact 0
    }
    tiles::bulk_ring $type
    tiles::normalise
    tiles::open_cell $cell
    tiles::emit
    tiles::write_gds $cell [file join $env(TILES_OUT) $cell.gds]
    load $cell
    puts "ROW $cell [list drc [drc_errors]]"
}

# ---------------------------------------------------------------------------
# placement and routing helpers
# ---------------------------------------------------------------------------

load td_route
set placed [tiles::place td_nmos 10 5 dev1]
select cell dev1
set instance [box values]
select clear
tiles::wire metal2 0.3 {0 0 4 0 4 3}
tiles::via 4 3 metal2 metal3
tiles::via 7 0 metal1 metal4
puts "PLACED [list pins $placed bbox $instance drc [drc_errors]]"

# mirrored instances, read back through a flattened copy
load td_flip
set flipped {}
foreach {instance cell x y flip} {
    capx  td_cmim 0  0 x
    pairy td_pair 12 0 y
} {
    set pins [tiles::place $cell $x $y $instance -flip $flip]
    select cell $instance
    dict set flipped $instance [list pins $pins bbox [box values]]
    select clear
}
set errors [drc_errors]
flatten td_flat
load td_flat
foreach instance [dict keys $flipped] {
    set labels {}
    dict for {pin box} [dict get $flipped $instance pins] {
        dict set labels $pin [label_box $instance.$pin]
    }
    dict set flipped $instance labels $labels
}
puts "FLIPPED [list {*}$flipped drc $errors]"
quit -noprompt
