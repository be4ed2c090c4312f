# ---------------------------------------------------------------------------
# ring.tcl -- double guard ring generator
# ---------------------------------------------------------------------------

# A closed p+ substrate ring round the opening, inside a closed n-well ring
# that carries an n+ tap.  Both taps are thick-oxide types, so the n-well
# keeps 0.62 um from the p+ tap (NW.f1) and round its own tap (NW.e1).

proc tiles::ring_args {name args} {
    check_name ring $name
    set spec {
        {-width  {}}
        {-height {}}
        {-pwidth 0.5}
        {-nwidth 0.5}
    }
    set options [options ring $spec $args]

    set result [dict create name $name]
    foreach {option key} {-width width -height height} {
        set value [length ring $option [dict get $options $key]]
        if {$value < 1000} {
            error "tiles::ring: $option [um $value] is under the minimum opening of 1 um"
        }
        dict set result $key $value
    }
    foreach {option key} {-pwidth pwidth -nwidth nwidth} {
        set value [length ring $option [dict get $options $key]]
        if {$value < 360} {
            error "tiles::ring: $option [um $value] is under the minimum tap width 0.36 um (a contact in Activ, and ThickGateOx at least 0.86 um wide)"
        }
        dict set result $key $value
    }
    return $result
}

proc tiles::ring_shapes {params} {
    dict with params {}
    begin
    set space [rule well_enclose]

    # p+ substrate ring
    set inner [tap_ring hvpsd hvpsc 0 0 $width $height $pwidth]
    lassign $inner px1 py1 px2 py2

    # n-well ring with its n+ tap
    set wx1 [expr {$px1 - $space}]
    set wy1 [expr {$py1 - $space}]
    set wx2 [expr {$px2 + $space}]
    set wy2 [expr {$py2 + $space}]
    set outer [tap_ring hvnsd hvnsc [expr {$wx1 - $space}] [expr {$wy1 - $space}] \
                   [expr {$wx2 + $space}] [expr {$wy2 + $space}] $nwidth]
    lassign $outer nx1 ny1 nx2 ny2
    set ox1 [expr {$nx1 - $space}]
    set oy1 [expr {$ny1 - $space}]
    set ox2 [expr {$nx2 + $space}]
    set oy2 [expr {$ny2 + $space}]
    rect nwell $ox1 $oy1 $wx1 $oy2
    rect nwell $wx2 $oy1 $ox2 $oy2
    rect nwell $wx1 $oy1 $wx2 $wy1
    rect nwell $wx1 $wy2 $wx2 $oy2

    terminal VSS metal1 $px1 $py1 $px2 [expr {$py1 + $pwidth}]
    terminal VDD metal1 $nx1 $ny1 $nx2 [expr {$ny1 + $nwidth}]
    normalise
}

proc tiles::ring {name args} {
    set params [ring_args $name {*}$args]
    ring_shapes $params
    open_cell $name
    emit
    dict set tiles::cells $name [pins]
    return [pins]
}
