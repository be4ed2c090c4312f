# ---------------------------------------------------------------------------
# device.tcl -- single kit device with routed pins
# ---------------------------------------------------------------------------

# The device itself is drawn by the kit's Magic generator (sg13g2::*_draw)
# straight into the cell, so no subcell with a generated name is made.
# The kit centres what it draws on the origin, so every dimension that it
# halves must sit on the 10 nm grid to keep the result on the 5 nm grid.

proc tiles::device_args {name args} {
    check_name device $name
    set spec {
        {-type {}}
        {-w    {}}
        {-l    {}}
        {-nf   1}
    }
    set options [options device $spec $args]

    set type [choice device -type [dict get $options type] {nmos pmos cmim rppd}]
    set w [length device -w [dict get $options w]]
    set l [length device -l [dict get $options l]]
    set nf [count device -nf [dict get $options nf] 1 64]
    if {$type ni {nmos pmos} && $nf != 1} {
        error "tiles::device: -nf $nf applies only to -type nmos and pmos"
    }

    if {$type in {nmos pmos}} {
        if {$w % $nf} {
            error "tiles::device: -w [um $w] does not split into -nf $nf fingers on the 5 nm grid"
        }
        set finger [expr {$w / $nf}]
        if {$nf == 1} {
            model_limit device -w $w $type w
        } else {
            model_limit device -w $finger $type w "-w [um $w] over -nf $nf"
        }
        if {$finger % 10} {
            error "tiles::device: -w [um $w] gives fingers of [um $finger] um, off the 10 nm grid that the kit generator needs"
        }
        model_limit device -l $l $type l
        if {$l % 10} {
            error "tiles::device: -l [um $l] is off the 10 nm grid that the kit generator needs"
        }
    } else {
        kit_limit device -w $w $type w
        kit_limit device -l $l $type l
        foreach option {-w -l} value [list $w $l] {
            if {$value % 10} {
                error "tiles::device: $option [um $value] is off the 10 nm grid that the kit generator needs"
            }
        }
    }
    return [dict create name $name type $type w $w l $l nf $nf]
}

proc tiles::device {name args} {
    set params [device_args $name {*}$args]
    open_cell $name
    box values 0 0 0 0
    switch [dict get $params type] {
        nmos - pmos {device_mos $params}
        cmim        {device_cmim $params}
        rppd        {device_rppd $params}
    }
    dict set tiles::cells $name [pins]
    return [pins]
}

# ---------------------------------------------------------------------------
# kit drawing
# ---------------------------------------------------------------------------

proc tiles::kit_draw {model values} {
    set parameters [dict merge [sg13g2::${model}_defaults] $values]
    set parameters [sg13g2::${model}_check $parameters]
    sg13g2::${model}_draw $parameters
}

# Position (nm) of a label that the kit drew, or {} when there is none.
proc tiles::kit_label {names} {
    set found {}
    box values 0 0 0 0
    foreach text $names {
        box values 10000um 10000um 10000um 10000um
        findlabel $text
        lassign [box values] x1 y1
        if {$x1 != 10000} {
            return [list [nm $x1] [nm $y1]]
        }
    }
    return {}
}

proc tiles::cell_box {} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]]
}

# Drop the kit's labels, paint the shape list, move the whole cell to the
# origin and label the ports.
proc tiles::finish_kit {} {
    variable ports

    box values -10000um -10000um 10000um 10000um
    erase labels
    paint_shapes

    lassign [cell_box] x1 y1 x2 y2
    box values -10000um -10000um 10000um 10000um
    select area
    if {$x1 != 0} {move e [um [expr {-$x1}]]um}
    if {$y1 != 0} {move n [um [expr {-$y1}]]um}
    select clear

    set moved {}
    foreach item $ports {
        lassign $item pin layer px1 py1 px2 py2
        lappend moved [list $pin $layer [expr {$px1-$x1}] [expr {$py1-$y1}] \
                                        [expr {$px2-$x1}] [expr {$py2-$y1}]]
    }
    set ports $moved

    set index 0
    foreach item $ports {
        lassign $item pin layer px1 py1 px2 py2
        box_um $px1 $py1 $px2 $py2
        label $pin c $layer
        port make [incr index]
    }
    fixed_bbox 0 0 [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    finish_cell
}

# ---------------------------------------------------------------------------
# MOS
# ---------------------------------------------------------------------------

# The kit draws the fingers with gate contacts on top only.  Every source
# and drain column gets a via at its lower end: drains rise in metal2 over
# the gate contacts to the D bus, sources drop to the S bus.  Each gate
# contact rises in metal1 to a G bus between the device and the D bus, and
# a bulk ring of ours closes round it all.  The kit's own gate strap is
# left off because on dogbone fingers it comes too close to the contacts.
proc tiles::device_mos {params} {
    dict with params {}
    set model [dict get $tiles::kit $type model]
    set finger [expr {$w / $nf}]
    kit_draw $model [list w [um $finger] l [um $l] nf $nf guard 0 topc 1 botc 0 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 1]

    lassign [kit_label {D D0}] x0 yc
    lassign [kit_label {G G0}] xg yg
    set kit_box [cell_box]
    set pitch [dict get [finger $finger $l] pitch]
    set reach [expr {max(80, $finger / 2 - [rule diff_enclose])}]
    set cs1 [expr {$yc - $reach}]

    begin
    lassign $kit_box kx1 ky1 kx2 ky2

    # gate risers and G bus
    set y_gate [expr {$yg + 460}]
    set x_last [expr {$x0 + $nf * $pitch}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$xg + $k * $pitch}]
        rect metal1 [expr {$x - 105}] $yg [expr {$x + 105}] $y_gate
    }
    rect metal1 [expr {$x0 - 600}] [expr {$y_gate - 150}] [expr {$x_last + 600}] [expr {$y_gate + 150}]
    set y_drain [expr {$y_gate + 550}]

    # column vias and stubs
    set y_via [expr {$cs1 - 150}]
    set y_source [expr {$y_via - 550}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$x0 + $j * $pitch}]
        rect metal1 [expr {$x - 105}] [expr {$y_via - 145}] [expr {$x + 105}] [expr {$cs1 + 50}]
        via1 $x $y_via
        if {$j % 2 == 0} {
            rect metal2 [expr {$x - 105}] [expr {$y_via - 150}] [expr {$x + 105}] [expr {$y_drain + 150}]
        } else {
            rect metal2 [expr {$x - 105}] [expr {$y_source - 150}] [expr {$x + 105}] [expr {$y_via + 150}]
        }
    }

    # bulk ring round the kit device and the buses
    rect metal2 [expr {$x0 - 105}] [expr {$y_drain - 150}] [expr {$x_last + 105}] [expr {$y_drain + 150}]
    rect metal2 [expr {$x0 - 105}] [expr {$y_source - 150}] [expr {$x_last + 105}] [expr {$y_source + 150}]
    lassign [extent] ex1 ey1 ex2 ey2
    set gap [rule tap_gap]
    set box [list [expr {min($ex1, $kx1) - $gap}] [expr {min($ey1, $ky1) - $gap}] \
                  [expr {max($ex2, $kx2) + $gap}] [expr {max($ey2, $ky2) + $gap}]]
    set layer [layers $type]
    set outer [tap_ring [dict get $layer tap] [dict get $layer tap_contact] {*}$box [rule tap]]
    lassign $outer ox1 oy1 ox2 oy2
    if {$type eq "pmos"} {
        set grow [rule well_enclose]
        rect nwell [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]
    }
    bus $y_drain $ox1 $ox2
    bus $y_source $ox1 $ox2

    terminal D metal2 $ox1 [expr {$y_drain - 150}] $ox2 [expr {$y_drain + 150}]
    terminal G metal1 [expr {$x0 - 600}] [expr {$y_gate - 150}] [expr {$x0 - 150}] [expr {$y_gate + 150}]
    terminal S metal2 $ox1 [expr {$y_source - 150}] $ox2 [expr {$y_source + 150}]
    terminal B metal1 $ox1 $oy1 $ox2 [expr {$oy1 + [rule tap]}]

    finish_kit
}

# ---------------------------------------------------------------------------
# cap_cmim
# ---------------------------------------------------------------------------

# The kit draws the MIM plate centred on the origin, the Metal5 bottom
# plate 0.6 um past it and the TopMetal1 top plate 0.2 um inside it.  Both
# plates are brought down to metal2 through via stacks beside the cap:
# the top plate by a TopMetal1 bar and a TopVia1 on the right, the bottom
# plate by a Metal5 tab on the left.
proc tiles::device_cmim {params} {
    dict with params {}
    kit_draw cap_cmim [list w [um $w] l [um $l] nx 1 ny 1 dummy 0 square 0 doports 1]
    begin

    set plate [expr {$w / 2 + 600}]
    set top [expr {$w / 2 - 200}]

    # top plate: TopMetal1 bar, TopVia1 and stack on the right
    set xp [expr {$w / 2 + 1450}]
    rect metal6 [expr {$top - 500}] -820 [expr {$xp + 820}] 820
    rect metal5 [expr {$xp - 410}] -410 [expr {$xp + 410}] 410
    rect via5 [expr {$xp - 310}] -310 [expr {$xp + 310}] 310
    stack $xp 0

    # bottom plate: Metal5 tab and stack on the left
    set xm [expr {-$plate - 600}]
    rect metal5 [expr {$xm - 410}] -410 [expr {-$plate + 10}] 410
    stack $xm 0

    terminal PLUS metal2 [expr {$xp - 410}] -410 [expr {$xp + 410}] 410
    terminal MINUS metal2 [expr {$xm - 410}] -410 [expr {$xm + 410}] 410
    finish_kit
}

# Via2 to via4 stacked on one point, with square pads on metal2 to metal4.
proc tiles::stack {x y} {
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 410}] [expr {$y - 410}] [expr {$x + 410}] [expr {$y + 410}]
    }
    foreach layer {via2 via3 via4} {
        rect $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    }
}

# ---------------------------------------------------------------------------
# rppd
# ---------------------------------------------------------------------------

# The kit draws the body along y with a poly contact head at each end
# (labels R1 at the top, R2 at the bottom).  Pads of metal1 as wide as the
# body are laid over the heads so that a via lands on them.
proc tiles::device_rppd {params} {
    dict with params {}
    kit_draw rppd [list w [um $w] l [um $l] m 1 nx 1 bar 0 guard 0 snake 0 vias 0 doports 1]
    lassign [kit_label R1] xa ya
    lassign [kit_label R2] xb yb
    begin
    set half [expr {max($w / 2, 150)}]
    rect metal1 [expr {$xa - $half}] [expr {$ya - 145}] [expr {$xa + $half}] [expr {$ya + 145}]
    rect metal1 [expr {$xb - $half}] [expr {$yb - 145}] [expr {$xb + $half}] [expr {$yb + 145}]
    terminal A metal1 [expr {$xa - $half}] [expr {$ya - 145}] [expr {$xa + $half}] [expr {$ya + 145}]
    terminal B metal1 [expr {$xb - $half}] [expr {$yb - 145}] [expr {$xb + $half}] [expr {$yb + 145}]
    finish_kit
}
