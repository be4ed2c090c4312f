# ---------------------------------------------------------------------------
# pair.tcl -- common-centroid differential pair generator
# ---------------------------------------------------------------------------

# One row of 2N one-finger units in ABBA order on shared diffusion, so the
# contacts run DA S DB S DA ... and both ends are DA.  Dummy islands sit at
# both ends with every terminal on the bulk ring.
#
#   above: GA pads (level 1), GB pads (2), DA risers (3)
#   below: S risers (level 1), DB risers (2)

proc tiles::pair_args {name args} {
    check_name pair $name
    set spec {
        {-type    {}}
        {-w       {}}
        {-l       {}}
        {-units   {}}
        {-dummies 1}
    }
    set options [options pair $spec $args]

    set type [choice pair -type [dict get $options type] {nmos pmos}]
    set w [length pair -w [dict get $options w]]
    model_limit pair -w $w $type w
    set l [length pair -l [dict get $options l]]
    model_limit pair -l $l $type l
    set units [count pair -units [dict get $options units] 2 64]
    if {$units % 2} {
        error "tiles::pair: -units $units is odd, the ABBA pattern needs an even number of units a side"
    }
    set dummies [count pair -dummies [dict get $options dummies] 0 8]

    return [dict create name $name type $type w $w l $l units $units dummies $dummies]
}

# Net of contact k and gate k in the ABBA row.
proc tiles::pair_contact {k} {
    if {$k % 2} {return S}
    if {$k % 4 == 0} {return DA}
    return DB
}

proc tiles::pair_gate {k} {
    if {$k % 4 == 0 || $k % 4 == 3} {return GA}
    return GB
}

# Build the pair's shapes and ports (nm) from checked arguments.
proc tiles::pair_shapes {params} {
    dict with params {}
    begin

    set fingers [expr {2 * $units}]
    set pitch   [dict get [finger $w $l] pitch]
    set step    [expr {[rule contact] + 2 * [rule diff_enclose] + [rule island_gap]}]

    # islands
    set nets {}
    set gatenets {}
    for {set k 0} {$k <= $fingers} {incr k} {lappend nets [pair_contact $k]}
    for {set k 0} {$k < $fingers} {incr k} {lappend gatenets [pair_gate $k]}
    set islands [list [list 0 $nets $gatenets]]
    if {$dummies > 0} {
        set dnets [lrepeat [expr {$dummies + 1}] B]
        set dgates [lrepeat $dummies B]
        set left [expr {-$step - $dummies * $pitch}]
        set right [expr {$fingers * $pitch + $step}]
        lappend islands [list $left $dnets $dgates] [list $right $dnets $dgates]
    }
    set row [row $type $islands 0 $w $l]

    # levels of each net
    set levels {
        GA {above 1} GB {above 2} DA {above 3}
        S  {below 1} DB {below 2}
    }
    set spans {}
    foreach gate [dict get $row gates] {
        set net [lindex $gate 2]
        if {$net eq "B"} continue
        lassign [dict get $levels $net] side k
        set x [gate_pad $row $side [level $row $side $k] $gate]
        dict lappend spans $net $x
    }
    foreach contact [dict get $row contacts] {
        set net [lindex $contact 1]
        if {$net eq "B"} continue
        lassign [dict get $levels $net] side k
        set x [riser $side [level $row $side $k] $contact]
        dict lappend spans $net $x
    }
    foreach net [dict keys $spans] {
        lassign [dict get $levels $net] side k
        set xs [lsort -integer [dict get $spans $net]]
        bus [level $row $side $k] [expr {[lindex $xs 0] - 150}] [expr {[lindex $xs end] + 150}]
    }

    # dummies
    set dummy_y [level $row above 1]
    if {$dummies > 0} {
        set dcontacts {}
        set dgates {}
        foreach contact [dict get $row contacts] {
            if {[lindex $contact 1] eq "B"} {lappend dcontacts $contact}
        }
        foreach gate [dict get $row gates] {
            if {[lindex $gate 2] eq "B"} {lappend dgates $gate}
        }
        dummy_ties $row above $dummy_y $dcontacts $dgates
    }

    # bulk ring
    set ring [bulk_ring $type]
    lassign $ring ox1 oy1 ox2 oy2
    set tap [rule tap]
    if {$dummies > 0} {
        set half [expr {[rule riser] / 2}]
        dummy_strap above $dummy_y [expr {$ox1 + $tap / 2}] [expr {$left + $dummies * $pitch + $half}]
        dummy_strap above $dummy_y [expr {$right - $half}] [expr {$ox2 - $tap / 2}]
    }

    # buses run out to the ring's outer edge
    foreach net {GA GB DA DB S} {
        lassign [dict get $levels $net] side k
        set y [level $row $side $k]
        bus $y $ox1 $ox2
        terminal $net metal2 $ox1 [expr {$y - 150}] $ox2 [expr {$y + 150}]
    }
    terminal B metal1 $ox1 $oy1 $ox2 [expr {$oy1 + $tap}]

    normalise
}

proc tiles::pair {name args} {
    set params [pair_args $name {*}$args]
    pair_shapes $params
    open_cell $name
    emit
    dict set tiles::cells $name [pins]
    return [pins]
}
