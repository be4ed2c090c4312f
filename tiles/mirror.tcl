# ---------------------------------------------------------------------------
# mirror.tcl -- ratioed cascode current mirror generator
# ---------------------------------------------------------------------------

# Every unit is an island of two fingers of w/2 (S X S) in the mirror row
# and of wc/2 (D X D) in the cascode row above it, so units of any branch
# can sit side by side.  The X contact of a mirror unit rises straight to
# the X contact of its cascode.
#
#   below the mirror row:  G pads (level 1), S risers (2)
#   between the rows:      one X bus a branch
#   above the cascode row: CG pads (level 1), D risers (2, 3, ...)
#
# With -shields 1 an S bus lies below every D bus (levels 2, 4, ...,
# the D buses on 3, 5, ...), and a metal1 strap at each end of the rows
# joins those buses to the S bus below the mirror row.  The dummies then
# reach the ring through its bottom and top sides, which leaves the ends
# free for the straps and keeps the cell off metal3.

proc tiles::mirror_args {name args} {
    check_name mirror $name
    set spec {
        {-type    {}}
        {-w       {}}
        {-l       {}}
        {-ratios  {}}
        {-wc      {}}
        {-lc      {}}
        {-dummies 1}
        {-shields 0}
    }
    set options [options mirror $spec $args]

    set type [choice mirror -type [dict get $options type] {nmos pmos}]
    foreach {option key} {-w w -wc wc} {
        set value [length mirror $option [dict get $options $key]]
        if {$value % 10} {
            error "tiles::mirror: $option [um $value] is off the 10 nm grid, each unit being two fingers of half that width"
        }
        model_limit mirror $option [expr {$value / 2}] $type w "$option [um $value]"
        dict set options $key $value
    }
    foreach {option key} {-l l -lc lc} {
        set value [length mirror $option [dict get $options $key]]
        model_limit mirror $option $value $type l
        dict set options $key $value
    }

    set ratios [dict get $options ratios]
    if {[catch {llength $ratios}] || [llength $ratios] == 0 || [llength $ratios] % 2} {
        error "tiles::mirror: -ratios '$ratios' must be a list of BRANCH COUNT pairs"
    }
    set total 0
    set seen {}
    foreach {branch units} $ratios {
        if {![regexp {^[A-Za-z0-9_]+$} $branch]} {
            error "tiles::mirror: -ratios branch '$branch' must be letters, digits or underscores"
        }
        if {$branch in $seen} {
            error "tiles::mirror: -ratios names branch $branch twice"
        }
        lappend seen $branch
        if {![string is integer -strict $units] || $units < 1} {
            error "tiles::mirror: -ratios count '$units' of branch $branch must be a positive integer"
        }
        incr total $units
    }
    if {$total > 64} {
        error "tiles::mirror: -ratios '$ratios' has $total units, over the maximum of 64"
    }
    set dummies [count mirror -dummies [dict get $options dummies] 0 8]
    set shields [choice mirror -shields [dict get $options shields] {0 1}]

    return [dict create name $name type $type \
        w [dict get $options w] l [dict get $options l] \
        wc [dict get $options wc] lc [dict get $options lc] \
        ratios $ratios dummies $dummies shields $shields]
}

# Order of the units along the row.  Odd units take the centre slots, then
# symmetric pairs of slots go out from the centre, each to the branch that
# has the largest share of its pairs still to place.
proc tiles::mirror_order {ratios} {
    set total 0
    foreach {branch units} $ratios {incr total $units}

    # slot pairs from the centre out
    set pairs {}
    if {$total % 2} {
        set centre [expr {$total / 2}]
        set singles [list $centre]
        for {set k 1} {$k <= $centre} {incr k} {
            lappend pairs [list [expr {$centre - $k}] [expr {$centre + $k}]]
        }
    } else {
        set singles {}
        for {set k 0} {$k < $total / 2} {incr k} {
            lappend pairs [list [expr {$total / 2 - 1 - $k}] [expr {$total / 2 + $k}]]
        }
    }

    set slots [lrepeat $total {}]
    set odd {}
    foreach {branch units} $ratios {
        if {$units % 2} {lappend odd $branch}
    }
    if {[llength $singles]} {
        lset slots [lindex $singles 0] [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    foreach {left right} $odd {
        lassign [lindex $pairs 0] a b
        set pairs [lrange $pairs 1 end]
        lset slots $a $left
        lset slots $b $right
    }

    set left {}
    set full {}
    foreach {branch units} $ratios {
        dict set left $branch [expr {$units / 2}]
        dict set full $branch [expr {max(1, $units / 2)}]
    }
    foreach pair $pairs {
        set best {}
        set share -1.0
        foreach {branch units} $ratios {
            set rest [dict get $left $branch]
            if {$rest == 0} continue
            set value [expr {double($rest) / [dict get $full $branch]}]
            if {$value > $share} {
                set share $value
                set best $branch
            }
        }
        lassign $pair a b
        lset slots $a $best
        lset slots $b $best
        dict incr left $best -1
    }
    return $slots
}

proc tiles::mirror_shapes {params} {
    dict with params {}
    begin

    set half   [expr {$w / 2}]
    set halfc  [expr {$wc / 2}]
    set pitch  [dict get [finger $half $l] pitch]
    set pitchc [dict get [finger $halfc $lc] pitch]
    set step   [expr {2 * max($pitch, $pitchc) + [rule contact] + 2 * [rule diff_enclose] + [rule island_gap]}]
    set branches {}
    foreach {branch units} $ratios {lappend branches $branch}
    set order [mirror_order $ratios]
    set units [concat [lrepeat $dummies -] $order [lrepeat $dummies -]]

    # rows
    set lower {}
    set upper {}
    set i 0
    foreach unit $units {
        set x [expr {$i * $step}]
        if {$unit eq "-"} {
            lappend lower [list [expr {$x - $pitch}] {B B B} {B B}]
            lappend upper [list [expr {$x - $pitchc}] {B B B} {B B}]
        } else {
            lappend lower [list [expr {$x - $pitch}] [list S X_$unit S] {G G}]
            lappend upper [list [expr {$x - $pitchc}] [list D_$unit X_$unit D_$unit] {CG CG}]
        }
        incr i
    }
    set mirror [row $type $lower 0 $half $l]
    set yt [dict get $mirror yt]
    set count [llength $branches]
    set y_first [expr {$yt + 270}]
    set yb [expr {max($yt + 540, $y_first + ($count - 1) * [rule bus_pitch] + 270)}]
    set cascode [row $type $upper $yb $halfc $lc]

    # levels
    set levels {G {below 1} S {below 2} CG {above 1}}
    set k 0
    set shield_levels {}
    foreach branch $branches {
        if {$shields} {
            lappend shield_levels [expr {2 * $k + 2}]
            dict set levels D_$branch [list above [expr {2 * $k + 3}]]
        } else {
            dict set levels D_$branch [list above [expr {$k + 2}]]
        }
        dict set levels X_$branch [list between [expr {$y_first + $k * [rule bus_pitch]}]]
        incr k
    }

    # mirror row
    set spans {}
    foreach gate [dict get $mirror gates] {
        if {[lindex $gate 2] ne "G"} continue
        dict lappend spans G [gate_pad $mirror below [level $mirror below 1] $gate]
    }
    set uppers [dict get $cascode contacts]
    foreach contact [dict get $mirror contacts] {
        lassign $contact x net
        if {$net eq "S"} {
            dict lappend spans S [riser below [level $mirror below 2] $contact]
        } elseif {[string match X_* $net]} {
            foreach other $uppers {
                if {[lindex $other 0] == $x} {set top [lindex $other 3]}
            }
            set y [lindex [dict get $levels $net] 1]
            rect metal1 [expr {$x - 105}] [expr {[lindex $contact 2] - 50}] [expr {$x + 105}] [expr {$top + 50}]
            via1 $x $y
            dict lappend spans $net $x
        }
    }

    # cascode row
    foreach gate [dict get $cascode gates] {
        if {[lindex $gate 2] ne "CG"} continue
        dict lappend spans CG [gate_pad $cascode above [level $cascode above 1] $gate]
    }
    foreach contact $uppers {
        set net [lindex $contact 1]
        if {![string match D_* $net]} continue
        set k [lindex [dict get $levels $net] 1]
        dict lappend spans $net [riser above [level $cascode above $k] $contact]
    }

    # bus y of every net
    set bus_y {}
    dict for {net where} $levels {
        lassign $where side k
        if {$side eq "below"} {
            dict set bus_y $net [level $mirror below $k]
        } elseif {$side eq "above"} {
            dict set bus_y $net [level $cascode above $k]
        } else {
            dict set bus_y $net $k
        }
    }
    # An X bus of one unit is carried 250 nm past its via each way to
    # meet the metal2 minimum area.
    dict for {net xs} $spans {
        set xs [lsort -integer $xs]
        bus [dict get $bus_y $net] [expr {[lindex $xs 0] - 250}] [expr {[lindex $xs end] + 250}]
    }

    # dummies
    set y_low [level $mirror below 1]
    set y_high [level $cascode above 1]
    foreach {rowdict side y} [list $mirror below $y_low $cascode above $y_high] {
        set contacts {}
        set gates {}
        foreach contact [dict get $rowdict contacts] {
            if {[lindex $contact 1] eq "B"} {lappend contacts $contact}
        }
        foreach gate [dict get $rowdict gates] {
            if {[lindex $gate 2] eq "B"} {lappend gates $gate}
        }
        dummy_ties $rowdict $side $y $contacts $gates
    }

    # shield straps beside the outer contact columns
    set reach [expr {max($pitch, $pitchc)}]
    set first [expr {-$reach}]
    set last [expr {([llength $units] - 1) * $step + $reach}]
    set shield_ys {}
    foreach k $shield_levels {
        lappend shield_ys [level $cascode above $k]
    }
    if {$shields} {
        set offset [expr {max([rule riser] + [rule metal1_space], [rule via] + [rule via_space])}]
        foreach x [list [expr {$first - $offset}] [expr {$last + $offset}]] {
            shield_strap $x [dict get $bus_y S] $shield_ys
        }
    }

    # bulk ring, dummy straps, buses out to the ring
    set ring [bulk_ring $type]
    lassign $ring ox1 oy1 ox2 oy2
    set tap [rule tap]
    if {$dummies > 0} {
        set half [expr {[rule riser] / 2}]
        set inner [expr {($dummies - 1) * $step + $reach + $half}]
        set outer [expr {([llength $units] - $dummies) * $step - $reach - $half}]
        if {$shields} {
            foreach {side y edge} [list below $y_low $oy1 above $y_high $oy2] {
                dummy_strap $side $y [expr {$first - $half}] $inner
                dummy_strap $side $y $outer [expr {$last + $half}]
                foreach x [list $first $last] {
                    rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] $edge
                }
            }
        } else {
            foreach {side y} [list below $y_low above $y_high] {
                dummy_strap $side $y [expr {$ox1 + $tap / 2}] $inner
                dummy_strap $side $y $outer [expr {$ox2 - $tap / 2}]
            }
        }
    }

    set names [list G CG S]
    foreach branch $branches {lappend names D_$branch}
    foreach net $names {
        set y [dict get $bus_y $net]
        bus $y $ox1 $ox2
    }
    foreach y $shield_ys {
        bus $y $ox1 $ox2
    }
    foreach net {G CG S} {
        set y [dict get $bus_y $net]
        terminal $net metal2 $ox1 [expr {$y - 150}] $ox2 [expr {$y + 150}]
    }
    terminal B metal1 $ox1 $oy1 $ox2 [expr {$oy1 + $tap}]
    foreach branch $branches {
        set y [dict get $bus_y D_$branch]
        terminal D_$branch metal2 $ox1 [expr {$y - 150}] $ox2 [expr {$y + 150}]
    }

    normalise
}

# Metal1 strap at x from the S bus at y_source up to the shield buses at
# ys, with a via1 onto each bus.
proc tiles::shield_strap {x y_source ys} {
    set half [expr {[rule riser] / 2}]
    set y_top [lindex [lsort -integer $ys] end]
    rect metal1 [expr {$x - $half}] [expr {$y_source - 145}] [expr {$x + $half}] [expr {$y_top + 145}]
    foreach y [concat $y_source $ys] {
        via1 $x $y
    }
}

proc tiles::mirror {name args} {
    set params [mirror_args $name {*}$args]
    mirror_shapes $params
    open_cell $name
    emit
    dict set tiles::cells $name [pins]
    return [pins]
}
