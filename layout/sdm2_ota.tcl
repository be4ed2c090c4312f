# ---------------------------------------------------------------------------
# sdm2_ota.tcl -- shared layout of the modulator OTAs
# ---------------------------------------------------------------------------

# Sourced by sdm2_ota1.tcl and sdm2_ota2.tcl, which call ota::build with
# their size table.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tiles]
package require tiles
source [file join $root extract netlist.tcl]

namespace eval ota {
    variable root $::root

    # floorplan (nm)
    variable gap         2000   ;# between blocks
    variable channel     3600   ;# routing channel above and below row 2
    variable margin      2000   ;# blocks to the guard ring opening
    variable cmfb_pitch  1600   ;# metal3 tracks over a cmfb pair
    variable cap_gap     3000   ;# nulling resistor to Miller cap
    variable string_gap  1500   ;# between bias string pieces
    variable signal      300    ;# metal3 signal width
    variable supply      600    ;# metal3 supply width
    variable extend      450    ;# resistor head to its via
    variable cross       600    ;# crossover track pitch in a split pair
    variable clear       1000   ;# metal3 track to a block edge

    # table groups, and what each column may hold
    variable groups {
        source    {w l}
        cascode   {w l}
        bias      {m}
        tail      {m}
        output    {m}
        cmfb_tail {m}
        string    {w l m}
        input     {w l m}
        load      {w l m}
        stage2    {w l m}
        zero      {w l m}
        miller    {w l m}
        cmfb      {w l m}
        diode     {w l m}
    }
}

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

proc ota::um {nm} {tiles::um $nm}
proc ota::nm {um} {tiles::nm $um}

proc ota::half {value} {
    return [expr {($value / 2 / 5) * 5}]
}

proc ota::fail {message} {
    error $message
}

# Width and height of a drawn cell in nm.
proc ota::size_of {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [nm [expr {$x2 - $x1}]] [nm [expr {$y2 - $y1}]]]
}

# Pin dictionary of a generator, from um to nm.
proc ota::in_nm {pins} {
    set result {}
    dict for {pin box} $pins {
        lassign $box layer x1 y1 x2 y2
        dict set result $pin [list $layer [nm $x1] [nm $y1] [nm $x2] [nm $y2]]
    }
    return $result
}

# Place CELL with its lower left corner at X Y (nm), mirrored about a
# vertical axis when flip is x; pins come back in nm.
proc ota::put {cell x y instance {flip none}} {
    return [in_nm [tiles::place $cell [um $x] [um $y] $instance -flip $flip]]
}

proc ota::path {layer width args} {
    tiles::wire $layer [um $width] [lmap value $args {um $value}]
}

# A path and its mirror image about x = 0.
proc ota::paths {layer width args} {
    path $layer $width {*}$args
    set image {}
    foreach {x y} $args {lappend image [expr {-$x}] $y}
    path $layer $width {*}$image
}

proc ota::via {x y from to} {
    tiles::via [um $x] [um $y] $from $to
}

# A via and its mirror image about x = 0.
proc ota::vias {x y from to} {
    via $x $y $from $to
    via [expr {-$x}] $y $from $to
}

# A bare via cut at x y, for paths that already overlap it on both metals.
proc ota::cut {x y layer} {
    tiles::box_um [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    paint $layer
}

proc ota::centre_y {box} {
    lassign $box layer x1 y1 x2 y2
    return [expr {$y1 + [half [expr {$y2 - $y1}]]}]
}

proc ota::centre_x {box} {
    lassign $box layer x1 y1 x2 y2
    return [expr {$x1 + [half [expr {$x2 - $x1}]]}]
}

# Via2 onto the metal2 bus PIN at x, carrying the bus out to x when x is
# past its end.  Returns the bus centre y.
proc ota::tap {pins pin x} {
    set box [dict get $pins $pin]
    lassign $box layer x1 y1 x2 y2
    set y [centre_y $box]
    set height [expr {$y2 - $y1}]
    if {$x < $x1} {
        path metal2 $height $x $y $x1 $y
    } elseif {$x > $x2} {
        path metal2 $height $x2 $y $x $y
    }
    via $x $y metal2 metal3
    return $y
}

# Centre y of the top side of the bulk ring of a block placed at y0.
proc ota::ring_top {pins y0 height} {
    lassign [dict get $pins B] layer x1 y1
    return [expr {2 * $y0 + $height - $y1 - 180}]
}

proc ota::port_label {name layer x1 y1 x2 y2 index} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
               [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    label $name c $layer
    port make $index
}

# Plain label of an inner net on a short piece of its own metal.
proc ota::net_label {name layer x y} {
    path $layer 300 [expr {$x - 150}] $y [expr {$x + 150}] $y
    tiles::box_um [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
    label $name c $layer
}

# ---------------------------------------------------------------------------
# size table
# ---------------------------------------------------------------------------

# One line a device group: group w l m {devices}, in um as the schematic
# writes them, with - where the column does not apply. GROUPS maps each group
# to the columns it uses, the OTA's own by default.
proc ota::read_table {table {groups {}}} {
    if {$groups eq {}} {
        set groups $::ota::groups
    }
    set sizes {}
    foreach line [split [string trim $table] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {llength $line} count] || $count != 5} {
            fail "table line '$line' is not: group w l m {devices}"
        }
        lassign $line group w l m devices
        if {![dict exists $groups $group]} {
            fail "table names an unknown group $group"
        }
        if {[dict exists $sizes $group]} {
            fail "table names group $group twice"
        }
        set row [dict create devices $devices]
        foreach key {w l m} value [list $w $l $m] {
            set used [expr {$key in [dict get $groups $group]}]
            if {$used && ![string is double -strict $value]} {
                fail "table $group $key '$value' is not a number"
            }
            if {!$used && $value ne "-"} {
                fail "table $group gives $key $value, which it does not use"
            }
            if {$used} {dict set row $key $value}
        }
        if {[dict exists $row m] && (![string is integer -strict $m] || $m < 1)} {
            fail "table $group m $m is not a positive whole number"
        }
        dict set sizes $group $row
    }
    foreach group [dict keys $groups] {
        if {![dict exists $sizes $group]} {
            fail "table has no line for group $group"
        }
    }
    return $sizes
}

# Every device of the table must be in the schematic with the table's w, l
# and m, so that the drawing and the LVS reference move together. The
# schematic is read by the extraction's netlist reader.
proc ota::check_schematic {sizes} {
    variable root
    variable cell
    set file [file join $root cells $cell.spice]
    if {[catch {netlist::read $file} schematic]} {
        fail "cannot read the schematic: $schematic"
    }
    if {![string equal -nocase [dict get $schematic name] $cell]} {
        fail "$file holds .subckt [dict get $schematic name], not $cell"
    }
    set devices {}
    foreach device [dict get $schematic devices] {
        dict set devices [string toupper [dict get $device name]] $device
    }

    dict for {group row} $sizes {
        foreach name [dict get $row devices] {
            set name [string toupper $name]
            if {![dict exists $devices $name]} {
                fail "table group $group names $name, which $file lacks"
            }
            set device [dict get $devices $name]
            foreach key {w l m} scale {1e6 1e6 1} default {{} {} 1} {
                if {![dict exists $row $key]} continue
                if {[catch {netlist::param $device $key $default} value]} {
                    fail $value
                }
                set drawn [dict get $row $key]
                set wanted [expr {$value * $scale}]
                if {abs($wanted - $drawn) > 1e-9 * max(1.0, abs($drawn))} {
                    fail "table group $group has $key $drawn, $name in $file has $key [format %.6g $wanted]"
                }
            }
        }
    }
}

proc ota::size {group key} {
    variable sizes
    return [dict get $sizes $group $key]
}

# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------

# Centre y and span of the X buses of the mirror just drawn, in the order
# of its two -ratios branches.  tiles::mirror gives no pins for them, so
# they are taken from its shape list: the only metal2 between the G and CG
# buses.
proc ota::x_buses {pins} {
    set low [centre_y [dict get [in_nm $pins] G]]
    set high [centre_y [dict get [in_nm $pins] CG]]
    set buses {}
    foreach shape $tiles::shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "metal2"} continue
        set y [expr {($y1 + $y2) / 2}]
        if {$y > $low && $y < $high} {lappend buses [list $y $x1 $x2]}
    }
    if {[llength $buses] != 2} {
        fail "found [llength $buses] X buses in a mirror of two branches"
    }
    return [lsort -integer -index 0 $buses]
}

# Draws every block cell; returns the pins (nm) and X buses of each.
proc ota::draw_blocks {prefix} {
    set mos   [list -type pmos -w [size source w] -l [size source l] \
                   -wc [size cascode w] -lc [size cascode l] -shields 1]
    foreach group {input load stage2} {
        if {[size $group m] % 4} {
            fail "$group m [size $group m] must split into two common-centroid halves of an even count"
        }
    }

    set cells {}
    set pins [tiles::mirror ${prefix}_mirror {*}$mos \
                  -ratios [list out [size output m] cmfb [size cmfb_tail m]]]
    dict set cells mirror [dict create pins [in_nm $pins] x [x_buses $pins]]
    set pins [tiles::mirror ${prefix}_tail {*}$mos \
                  -ratios [list tail [size tail m] bias [size bias m]]]
    dict set cells tail [dict create pins [in_nm $pins] x [x_buses $pins]]

    foreach {block type group units} [list \
            input  pmos input  [expr {[size input m] / 2}] \
            cmfb   pmos cmfb   [size cmfb m] \
            diode  nmos diode  [size diode m] \
            load   nmos load   [expr {[size load m] / 2}] \
            stage2 nmos stage2 [expr {[size stage2 m] / 2}]] {
        set pins [tiles::pair ${prefix}_$block -type $type -w [size $group w] \
                      -l [size $group l] -units $units]
        dict set cells $block [dict create pins [in_nm $pins]]
    }
    foreach {block type group} {zero rppd zero string rppd string miller cmim miller} {
        set pins [tiles::device ${prefix}_$block -type $type -w [size $group w] -l [size $group l]]
        dict set cells $block [dict create pins [in_nm $pins]]
    }

    dict for {block info} $cells {
        lassign [size_of ${prefix}_$block] width height
        dict set cells $block w $width
        dict set cells $block h $height
    }
    return $cells
}

# ---------------------------------------------------------------------------
# split pairs
# ---------------------------------------------------------------------------

# Each pair is drawn as two halves, the left one flipped, whose buses end
# at -e and e.  The right half takes the other net of every A/B bus, so
# each net meets both bus levels and the couplings stay even.

# Lower left x of the left (flipped) and right halves of BLOCK.
proc ota::halves {cells block e} {
    set x1 [lindex [dict get $cells $block pins GA] 1]
    set width [dict get $cells $block w]
    return [list [expr {-$e - $width + $x1}] [expr {$e - $x1}]]
}

# Join bus level y of both halves straight across the gap.
proc ota::bridge {left pin e} {
    set y [centre_y [dict get $left $pin]]
    path metal2 300 [expr {-$e}] $y $e $y
}

# Net A joins the left half at ya to the right half at yb, and net B the
# right half at ya to the left half at yb.  B is A's mirror image, except
# that its piece at yb runs on metal4 over A's, the one place where the
# two must cross.
proc ota::crossover {ya yb e c} {
    variable cross
    set g [expr {$c + $cross}]

    # net A
    path metal2 300 [expr {-$e}] $ya [expr {-$c}] $ya
    cut [expr {-$c}] $ya via2
    path metal3 300 [expr {-$c}] $ya [expr {-$c}] $yb
    cut [expr {-$c}] $yb via2
    path metal2 300 [expr {-$c}] $yb $e $yb

    # net B
    path metal2 300 $c $ya $e $ya
    cut $c $ya via2
    path metal3 300 $c $ya $c $yb
    cut $c $yb via3
    path metal4 300 $c $yb [expr {-$g}] $yb
    via [expr {-$g}] $yb metal2 metal4
    path metal2 300 [expr {-$e}] $yb [expr {-$g}] $yb
}

# ---------------------------------------------------------------------------
# top cell
# ---------------------------------------------------------------------------

proc ota::build {name prefix table} {
    variable cell $name
    variable root
    set file [file join $root build gds $name.gds]

    # a failed run leaves no GDS behind
    file delete $file
    if {[catch {
        variable sizes [read_table $table]
        check_schematic $sizes
        draw_top $prefix $file
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

proc ota::draw_top {prefix file} {
    variable cell
    variable gap
    variable channel
    variable margin
    variable cmfb_pitch
    variable cap_gap
    variable string_gap
    variable signal
    variable supply
    variable extend
    variable cross
    variable clear

    set cells [draw_blocks $prefix]
    foreach block [dict keys $cells] {
        set w($block)  [dict get $cells $block w]
        set h($block)  [dict get $cells $block h]
        set hw($block) [half $w($block)]
    }

    # half gaps of the split pairs: two crossovers and a centre track, or one
    set e_pair  [expr {4 * $cross + 400}]
    set e_load  [expr {2 * $cross + 800}]

    # rows, bottom up, symmetric about x = 0
    set y_stage2 0
    set y_load   [expr {$y_stage2 + $h(stage2) + $gap}]
    set y_diode  [expr {$y_load + $h(load) + $gap}]
    set top3     [expr {$y_diode + $h(diode)}]
    set y_row2   [expr {$top3 + $channel}]
    set h_row2   [expr {max($h(input), $h(cmfb))}]
    set y_mirror [expr {$y_row2 + $h_row2 + $channel}]

    # x extents of the split pairs
    lassign [halves $cells input  $e_pair] x_input_l  x_input_r
    lassign [halves $cells load   $e_load] x_load_l   x_load_r
    lassign [halves $cells stage2 $e_pair] x_stage2_l x_stage2_r
    set input_outer [expr {$x_input_r + $w(input)}]
    set row3_outer  [expr {max($hw(diode), $x_load_r + $w(load), $x_stage2_r + $w(stage2))}]

    # mirror: tail and bias in the centre, one output and cmfb tail a side
    if {$w(tail) % 10} {
        fail "centre mirror width [um $w(tail)] um is off the 10 nm grid"
    }
    set x_tail   [expr {-$w(tail) / 2}]
    set x_side   [expr {$w(tail) / 2}]
    set m_outer  [expr {$x_side + $w(mirror)}]

    # OUTP/OUTN corridor between the centre column and the side blocks,
    # clear of the shield strap at the inner end of each side mirror
    set x_out    [expr {max($x_side + 1500, $row3_outer + $clear, $input_outer + $clear)}]
    set x_zero   [expr {$x_out + $clear}]
    set x_cmfb   [expr {$x_zero + $w(zero) + $clear}]
    set x_cap    [expr {$x_zero + $w(zero) + $cap_gap}]
    set x_string [expr {$x_cap + $w(miller) + $gap}]
    set y_cap    [expr {$top3 - $h(miller)}]

    # A nulling resistor that would reach below the other blocks rises
    # into the band of the input pair's row, where its top joins N1 in
    # metal2 under the input pair's buses.
    set y_rz_top [expr {$top3 - 150}]
    set low      [expr {min($y_stage2, $y_cap)}]
    set reach    [expr {2 * $extend + $h(zero) + 190}]
    if {$y_rz_top - $reach < $low} {
        set y_rz_top [expr {max($y_row2 + 3000, $low + $reach)}]
        if {$y_rz_top > $y_row2 + $h(input) - 3000} {
            fail "nulling resistor is too long for the input pair's row"
        }
    }
    set y_zero   [expr {$y_rz_top - $extend - $h(zero)}]
    set y_string [expr {$y_mirror - 3000 - $h(string)}]

    # metal3 tracks of the centre column (left side; the right is its image)
    set x_cmr    [expr {$e_load + 1400}]
    set x_avss   [expr {$x_cmr + 1600}]
    set x_n1     [expr {$hw(diode) + $clear}]
    set x_in     [expr {max($e_pair + $clear, $x_cmr)}]
    set x_vcm    1800
    set x_ibias  1800
    if {$x_avss + $clear > $hw(diode) || $x_n1 + 500 > $input_outer - 620} {
        fail "centre tracks do not fit: avss $x_avss, n1 $x_n1, diode [expr {$hw(diode)}], input [expr {$input_outer - 620}]"
    }
    set x_vbp    [expr {$x_in + 2000}]
    if {$x_in + 1000 > $input_outer - 620 || $x_in - $x_vcm < 1000} {
        fail "input tracks do not fit: in $x_in, input [expr {$input_outer - 620}]"
    }
    if {$x_vbp + 1000 > $x_side} {
        fail "VBP taps do not fit in the centre mirror: vbp $x_vbp, mirror [expr {$x_side}]"
    }
    set first [expr {$x_cmfb + 620 + 800}]
    foreach net {ct vcm cmc cmr} {
        set track($net) $first
        incr first $cmfb_pitch
    }
    if {$first - $cmfb_pitch + 190 > $x_cmfb + $w(cmfb) - 620} {
        fail "cmfb pair is too narrow for its four tracks"
    }
    if {$track(cmr) + 1000 > $m_outer} {
        fail "cmfb tracks run past the mirror"
    }
    set x_rz     [expr {$x_zero + [half $w(zero)]}]
    set x_rb_in  [expr {$x_string + [half $w(string)]}]
    set x_rb_out [expr {$x_rb_in + $w(string) + $string_gap}]

    # guard ring round everything
    set right  [expr {max($m_outer, $x_string + 2 * $w(string) + $string_gap)}]
    set left   [expr {-$right}]
    set bottom [expr {min($y_stage2, $y_cap, $y_string, $y_zero - $extend - 190)}]
    set top    [expr {$y_mirror + $h(mirror)}]
    set open_w [expr {$right - $left + 2 * $margin}]
    set open_h [expr {$top - $bottom + 2 * $margin}]
    set ring [tiles::ring ${prefix}_ring -width [um $open_w] -height [um $open_h]]
    lassign [dict get $ring VSS] layer px1 py1
    set inset [expr {[nm $px1] + 500}]
    set ring_h [lindex [size_of ${prefix}_ring] 1]

    # placement
    load $cell
    set x_ring [expr {$left - $margin - $inset}]
    set y_ring [expr {$bottom - $margin - $inset}]
    set edge_top    [expr {$y_ring + $ring_h}]
    set edge_bottom $y_ring
    set ring [put ${prefix}_ring $x_ring $y_ring ring]

    set ml     [put ${prefix}_mirror [expr {-$m_outer}] $y_mirror mirror_p x]
    set mc     [put ${prefix}_tail   $x_tail $y_mirror mirror_tail]
    set mr     [put ${prefix}_mirror $x_side $y_mirror mirror_n]
    set il     [put ${prefix}_input  $x_input_l $y_row2 input_l x]
    set ir     [put ${prefix}_input  $x_input_r $y_row2 input_r]
    set cmfbp  [put ${prefix}_cmfb   [expr {-$x_cmfb - $w(cmfb)}] $y_row2 cmfb_p x]
    set cmfbn  [put ${prefix}_cmfb   $x_cmfb $y_row2 cmfb_n]
    set diode  [put ${prefix}_diode  [expr {-$hw(diode)}] $y_diode diode]
    set ll     [put ${prefix}_load   $x_load_l $y_load load_l x]
    set lr     [put ${prefix}_load   $x_load_r $y_load load_r]
    set sl     [put ${prefix}_stage2 $x_stage2_l $y_stage2 stage2_l x]
    set sr     [put ${prefix}_stage2 $x_stage2_r $y_stage2 stage2_r]
    set ccp    [put ${prefix}_miller [expr {-$x_cap - $w(miller)}] $y_cap ccp]
    set ccn    [put ${prefix}_miller $x_cap $y_cap ccn x]
    put ${prefix}_zero   [expr {-$x_zero - $w(zero)}] $y_zero rzp x
    put ${prefix}_zero   $x_zero $y_zero rzn
    put ${prefix}_string [expr {-$x_string - 2 * $w(string) - $string_gap}] $y_string rb1 x
    put ${prefix}_string [expr {-$x_string - $w(string)}] $y_string rb2 x
    put ${prefix}_string $x_string $y_string rb3
    put ${prefix}_string [expr {$x_string + $w(string) + $string_gap}] $y_string rb4

    set ring_cmfb  [ring_top $cmfbn $y_row2 $h(cmfb)]
    set line_cmc   [expr {$top3 + 1200}]
    set line_cmr   [expr {$top3 + 2400}]
    set line_vcm   [expr {$y_mirror - 2400}]
    set line_nr2   [expr {$y_mirror - 1200}]

    # mirror: gate, source, cascode-gate and shield buses joined across cells
    foreach y [list [centre_y [dict get $mc G]] [centre_y [dict get $mc S]] \
                    [centre_y [dict get $mc CG]] \
                    [expr {[centre_y [dict get $mc D_tail]] - 550}] \
                    [expr {[centre_y [dict get $mc D_bias]] - 550}]] {
        paths metal2 300 [expr {-$x_side - 620}] $y [expr {-$x_side + 620}] $y
    }

    # mirror: bulk rings to the sources, sources out to the n-well ring
    set y_s [centre_y [dict get $mc S]]
    lassign [dict get $mc B] layer cx1 by1 cx2
    lassign [dict get $mr B] layer rx1 by1 rx2
    set by [expr {$by1 + 180}]
    foreach x [list [expr {$cx2 - 190}] [expr {$rx1 + 190}] [expr {$rx2 - 190}]] {
        vias $x $by metal1 metal2
        paths metal2 300 $x $by $x $y_s
    }
    lassign [dict get $ring VDD] layer nx1 ny1 nx2
    lassign [dict get $mr S] layer sx1 sy1 sx2
    paths metal2 300 $sx2 $y_s [expr {$nx2 - 250}] $y_s
    vias [expr {$nx2 - 250}] $y_s metal1 metal2

    # bias string, VBP and IBIAS
    set rb_top    [expr {$y_string + $h(string)}]
    set rb_bottom [expr {$y_string + 150}]
    set rb_via    [expr {$rb_top + $extend}]
    foreach side {-1 1} {
        set inner [expr {$side * $x_rb_in}]
        set outer [expr {$side * $x_rb_out}]
        path metal1 300 $outer $rb_bottom $inner $rb_bottom
        path metal1 300 $inner [expr {$rb_top - 150}] $inner $line_nr2
        via $inner $line_nr2 metal1 metal2
        path metal1 300 $outer [expr {$rb_top - 150}] $outer $rb_via
        via $outer $rb_via metal1 metal3
    }
    path metal2 300 [expr {-$x_rb_in}] $line_nr2 $x_rb_in $line_nr2
    lassign [dict get $mr G] layer gx1 gy1 gx2
    if {$x_rb_out > $gx2} {
        foreach pin {G CG} {
            set y [centre_y [dict get $mr $pin]]
            paths metal2 300 $gx2 $y $x_rb_out $y
        }
    }
    set x [expr {-$x_rb_out}]
    path metal3 $signal $x $rb_via $x [tap $ml G $x]
    set x $x_rb_out
    path metal3 $signal $x $rb_via $x [tap $mr CG $x]
    path metal3 $signal $x_ibias [tap $mc CG $x_ibias] $x_ibias [expr {$edge_top - 150}]
    foreach x [list [expr {-$x_vbp}] $x_vbp] {
        set y_bias [tap $mc D_bias $x]
        path metal3 $signal $x $y_bias $x [tap $mc G $x]
    }

    # tail: centre mirror down to the input pair sources
    set y_top [tap $mc D_tail 0]
    bridge $il S $e_pair
    set y_bot [centre_y [dict get $il S]]
    cut 0 $y_bot via2
    path metal3 $signal 0 $y_top 0 $y_bot

    # input pair: halves crossed, n-wells on TAIL, inputs to the top edge
    crossover [centre_y [dict get $il GA]] [centre_y [dict get $il GB]] $e_pair $cross
    crossover [centre_y [dict get $il DA]] [centre_y [dict get $il DB]] $e_pair [expr {3 * $cross}]
    lassign [dict get $il S] layer sx1
    foreach x [list [expr {$sx1 + 180}] [expr {-$sx1 - 180}]] {
        via $x [centre_y [dict get $il S]] metal1 metal2
    }
    set x [expr {-$x_in}]
    paths metal3 $signal $x [tap $il GA $x] $x [expr {$edge_top - 150}]
    tap $ir GA $x_in

    # cmfb pairs: tails with their n-wells, VCM, CMC, CMR
    foreach {side pins branch} [list -1 $cmfbp $ml 1 $cmfbn $mr] {
        set x [expr {$side * $track(ct)}]
        path metal3 $signal $x [tap $branch D_cmfb $x] $x [tap $pins S $x]
        via $x $ring_cmfb metal1 metal3
        set x [expr {$side * $track(vcm)}]
        via $x $line_vcm metal2 metal3
        path metal3 $signal $x $line_vcm $x [tap $pins GB $x]
        set x [expr {$side * $track(cmc)}]
        via $x $line_cmc metal2 metal3
        path metal3 $signal $x $line_cmc $x [tap $pins DA $x]
        set x [expr {$side * $track(cmr)}]
        via $x $line_cmr metal2 metal3
        path metal3 $signal $x $line_cmr $x [tap $pins DB $x]
    }
    path metal2 300 [expr {-$track(vcm)}] $line_vcm $track(vcm) $line_vcm
    path metal2 300 [expr {-$track(cmc)}] $line_cmc $track(cmc) $line_cmc
    path metal2 300 [expr {-$track(cmr)}] $line_cmr $track(cmr) $line_cmr
    set x [expr {-$x_vcm}]
    via $x $line_vcm metal2 metal3
    path metal3 $signal $x $line_vcm $x [expr {$edge_top - 150}]

    # CMC to the diode and the load gates, CMR to the diode
    via 0 $line_cmc metal2 metal3
    tap $diode GA 0
    tap $diode DA 0
    bridge $ll GA $e_load
    bridge $ll GB $e_load
    set y_ga [centre_y [dict get $ll GA]]
    cut 0 $y_ga via2
    cut 0 [centre_y [dict get $ll GB]] via2
    path metal3 $signal 0 $line_cmc 0 $y_ga
    foreach x [list [expr {-$x_cmr}] $x_cmr] {
        via $x $line_cmr metal2 metal3
        tap $diode GB $x
        path metal3 $signal $x $line_cmr $x [tap $diode DB $x]
    }

    # loads and second stage: halves crossed
    crossover [centre_y [dict get $ll DA]] [centre_y [dict get $ll DB]] $e_load $cross
    crossover [centre_y [dict get $sl GA]] [centre_y [dict get $sl GB]] $e_pair $cross
    crossover [centre_y [dict get $sl DA]] [centre_y [dict get $sl DB]] $e_pair [expr {3 * $cross}]
    bridge $ll S $e_load
    bridge $sl S $e_pair

    # AVSS: nmos sources and bulk rings down to the p+ ring
    lassign [dict get $ring VSS] layer vx1 vy1
    set y_vss [expr {$vy1 + 250}]
    foreach {x load stage2} [list [expr {-$x_avss}] $ll $sl $x_avss $lr $sr] {
        foreach {pins y0 height} [list $diode $y_diode $h(diode) \
                                       $load $y_load $h(load) \
                                       $stage2 $y_stage2 $h(stage2)] {
            via $x [ring_top $pins $y0 $height] metal1 metal3
            tap $pins S $x
        }
        via $x $y_vss metal1 metal3
        path metal3 $supply $x [ring_top $diode $y_diode $h(diode)] $x $y_vss
    }

    # N1P, N1N: input drains, load drains, second-stage gates, nulling resistors
    set y_rz_bottom [expr {$y_zero - $extend}]
    foreach {side input load stage2} [list -1 $il $ll $sl 1 $ir $lr $sr] {
        set x [expr {$side * $x_n1}]
        set y1 [tap $input DA $x]
        tap $load DA $x
        set y2 [tap $stage2 GA $x]
        via $x $y_rz_top metal2 metal3
        path metal3 $signal $x $y1 $x $y2
    }
    set xr [expr {-$x_rz}]
    paths metal1 300 $xr [expr {$y_zero + $h(zero) - 150}] $xr $y_rz_top
    via $xr $y_rz_top metal1 metal2
    via $x_rz $y_rz_top metal1 metal2
    paths metal2 300 $xr $y_rz_top [expr {-$x_n1}] $y_rz_top
    paths metal1 300 $xr [expr {$y_zero + 150}] $xr $y_rz_bottom

    # ZP, ZN: nulling resistors to the Miller caps' top plates
    set y_plus [centre_y [dict get $ccp PLUS]]
    set xp [centre_x [dict get $ccp PLUS]]
    via $xr $y_rz_bottom metal1 metal3
    via $x_rz $y_rz_bottom metal1 metal3
    paths metal3 $signal $xr $y_rz_bottom $xr $y_plus $xp $y_plus

    # OUTP, OUTN: second stage, cmfb gates, Miller caps, bottom edge
    foreach {x branch cmfb stage2} [list [expr {-$x_out}] $ml $cmfbp $sl $x_out $mr $cmfbn $sr] {
        tap $cmfb GA $x
        path metal3 $signal $x [tap $branch D_out $x] $x [tap $stage2 DA $x]
    }
    set x_outp [centre_x [dict get $ccp MINUS]]
    tap $mr D_out [expr {-$x_outp}]
    paths metal3 $signal $x_outp [tap $ml D_out $x_outp] $x_outp [expr {$edge_bottom + 150}]

    # inner nets, on their own metal
    foreach {name block x0 flip index} [list \
            NSP mirror [expr {-$m_outer}] 1 0  NCP mirror [expr {-$m_outer}] 1 1 \
            NSN mirror $x_side 0 0             NCN mirror $x_side 0 1 \
            NT  tail   $x_tail 0 0             NB  tail   $x_tail 0 1] {
        lassign [lindex [dict get $cells $block x] $index] y bx1 bx2
        set x [half [expr {$bx1 + $bx2}]]
        if {$flip} {set x [expr {$w($block) - $x}]}
        net_label $name metal2 [expr {$x0 + $x}] [expr {$y_mirror + $y}]
    }
    foreach {name layer x y} [list \
            VBP  metal3 $x_vbp [expr {$y_bias - 1000}] \
            NR1  metal1 [expr {-$x_rb_in - 600}] $rb_bottom \
            NR2  metal2 0 $line_nr2 \
            NR3  metal1 [expr {$x_rb_in + 600}] $rb_bottom \
            TAIL metal3 0 [expr {$y_top - 1000}] \
            CTP  metal3 [expr {-$track(ct)}] [expr {$line_vcm - 600}] \
            CTN  metal3 $track(ct) [expr {$line_vcm - 600}] \
            N1P  metal3 [expr {-$x_n1}] [expr {$line_cmc - 600}] \
            N1N  metal3 $x_n1 [expr {$line_cmc - 600}] \
            ZP   metal3 [expr {-$x_rz}] [expr {$y_rz_bottom + 1000}] \
            ZN   metal3 $x_rz [expr {$y_rz_bottom + 1000}] \
            CMC  metal2 0 $line_cmc \
            CMR  metal2 0 $line_cmr] {
        net_label $name $layer $x $y
    }

    # ports, in the order of the schematic
    set index 0
    foreach {name x edge} [list INP [expr {-$x_in}] $edge_top INN $x_in $edge_top \
                                OUTP $x_outp $edge_bottom OUTN [expr {-$x_outp}] $edge_bottom \
                                VCM [expr {-$x_vcm}] $edge_top IBIAS $x_ibias $edge_top] {
        set y [expr {$edge == $edge_top ? $edge - 500 : $edge + 500}]
        port_label $name metal3 [expr {$x - 150}] $edge [expr {$x + 150}] $y [incr index]
    }
    foreach {name pin} {AVDD VDD AVSS VSS} {
        lassign [dict get $ring $pin] layer x1 y1 x2 y2
        box values -1um [um $y1]um 1um [um $y2]um
        paint metal1
        port_label $name metal1 -1000 $y1 1000 $y2 [incr index]
    }

    file mkdir [file dirname $file]
    tiles::write_gds $cell $file
}
