# ---------------------------------------------------------------------------
# sdm2_ota1.tcl -- layout of the first modulator OTA
# ---------------------------------------------------------------------------

# Run by Magic in batch (see the Makefile).  Writes build/gds/sdm2_ota1.gds
# under the project root and quits; exits 1 when a generator or a
# floorplan check fails.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tiles]
package require tiles

# ---------------------------------------------------------------------------
# sizes (um) and counts of cells/sdm2_ota1.spice
# ---------------------------------------------------------------------------

set source_w       5      ;# MB1 MT1 MS1P MS1N MC1P MC1N
set source_l       1
set cascode_w      5      ;# MB2 MT2 MS2P MS2N MC2P MC2N
set cascode_l      1
set bias_m         2      ;# MB1 MB2
set tail_m         8      ;# MT1 MT2
set output_m       8      ;# MS1P MS2P, MS1N MS2N
set cmfb_tail_m    2      ;# MC1P MC2P, MC1N MC2N
set input_w        4      ;# M1 M2
set input_l        1
set input_m        8
set load_w         4      ;# M3 M4
set load_l         2
set load_m         4
set stage2_w       4      ;# M5 M6
set stage2_l       1
set stage2_m       8
set cmfb_w         1      ;# M7 M8 M9 M10
set cmfb_l         2
set cmfb_m         2
set diode_w        4      ;# M11 M12
set diode_l        2
set diode_m        2
set miller_w       25     ;# XCCP XCCN
set miller_l       25
set zero_w         1      ;# XRZP XRZN
set zero_l         30
set string_w       0.5    ;# XRB1 to XRB4
set string_l       32

# ---------------------------------------------------------------------------
# floorplan (nm)
# ---------------------------------------------------------------------------

set gap            2000   ;# between blocks
set channel        3600   ;# routing channel above and below row 2
set margin         2000   ;# blocks to the guard ring opening
set pitch          1500   ;# metal3 tracks over the centre column
set cmfb_pitch     1600   ;# metal3 tracks over a cmfb pair
set cap_gap        3000   ;# nulling resistor to Miller cap
set string_gap     1500   ;# between bias string pieces
set signal         300    ;# metal3 signal width
set supply         600    ;# metal3 supply width
set extend         450    ;# resistor head to its via

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

proc um {nm} {tiles::um $nm}
proc nm {um} {tiles::nm $um}

proc half {value} {
    return [expr {($value / 2 / 5) * 5}]
}

# Width and height of a drawn cell in nm.
proc size_of {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [nm [expr {$x2 - $x1}]] [nm [expr {$y2 - $y1}]]]
}

# Pin dictionary of a generator, from um to nm.
proc in_nm {pins} {
    set result {}
    dict for {pin box} $pins {
        lassign $box layer x1 y1 x2 y2
        dict set result $pin [list $layer [nm $x1] [nm $y1] [nm $x2] [nm $y2]]
    }
    return $result
}

# Place CELL with its lower left corner at X Y (nm); pins come back in nm.
proc put {cell x y instance} {
    return [in_nm [tiles::place $cell [um $x] [um $y] $instance]]
}

proc path {layer width args} {
    tiles::wire $layer [um $width] [lmap value $args {um $value}]
}

proc via {x y from to} {
    tiles::via [um $x] [um $y] $from $to
}

proc centre_y {box} {
    lassign $box layer x1 y1 x2 y2
    return [expr {$y1 + [half [expr {$y2 - $y1}]]}]
}

proc centre_x {box} {
    lassign $box layer x1 y1 x2 y2
    return [expr {$x1 + [half [expr {$x2 - $x1}]]}]
}

# Via2 onto the metal2 bus PIN at x, carrying the bus out to x when x is
# past its end.  Returns the bus centre y.
proc tap {pins pin x} {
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
proc ring_top {pins y0 height} {
    lassign [dict get $pins B] layer x1 y1
    return [expr {2 * $y0 + $height - $y1 - 180}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
               [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    label $name c $layer
    port make $index
}

proc fail {message} {
    error "sdm2_ota1: $message"
}

# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------

# Draws every block cell and returns the pins of the Miller cap.
proc draw_blocks {} {
    global source_w source_l cascode_w cascode_l bias_m tail_m output_m \
        cmfb_tail_m input_w input_l input_m load_w load_l load_m stage2_w \
        stage2_l stage2_m cmfb_w cmfb_l cmfb_m diode_w diode_l diode_m \
        miller_w miller_l zero_w zero_l string_w string_l

    tiles::mirror ota1_mirror -type pmos -w $source_w -l $source_l \
        -wc $cascode_w -lc $cascode_l \
        -ratios [list bias $bias_m tail $tail_m outp $output_m outn $output_m \
                      cmfbp $cmfb_tail_m cmfbn $cmfb_tail_m]
    tiles::pair   ota1_input  -type pmos -w $input_w  -l $input_l  -units $input_m
    tiles::pair   ota1_cmfb   -type pmos -w $cmfb_w   -l $cmfb_l   -units $cmfb_m
    tiles::pair   ota1_diode  -type nmos -w $diode_w  -l $diode_l  -units $diode_m
    tiles::pair   ota1_load   -type nmos -w $load_w   -l $load_l   -units $load_m
    tiles::pair   ota1_stage2 -type nmos -w $stage2_w -l $stage2_l -units $stage2_m
    tiles::device ota1_zero   -type rppd -w $zero_w   -l $zero_l
    tiles::device ota1_string -type rppd -w $string_w -l $string_l
    return [in_nm [tiles::device ota1_miller -type cmim -w $miller_w -l $miller_l]]
}

# ---------------------------------------------------------------------------
# top cell
# ---------------------------------------------------------------------------

proc draw_top {file} {
    global gap channel margin pitch cmfb_pitch cap_gap string_gap signal \
        supply extend

    # a failed run leaves no GDS behind
    file delete $file
    set miller [draw_blocks]
    foreach cell {ota1_mirror ota1_input ota1_cmfb ota1_diode ota1_load
                  ota1_stage2 ota1_miller ota1_zero ota1_string} {
        lassign [size_of $cell] width height
        set w($cell) $width
        set h($cell) $height
        set hw($cell) [half $width]
    }

    # rows, bottom up, symmetric about x = 0
    set y_stage2 0
    set y_load   [expr {$y_stage2 + $h(ota1_stage2) + $gap}]
    set y_diode  [expr {$y_load + $h(ota1_load) + $gap}]
    set top3     [expr {$y_diode + $h(ota1_diode)}]
    set y_row2   [expr {$top3 + $channel}]
    set h_row2   [expr {max($h(ota1_input), $h(ota1_cmfb))}]
    set y_mirror [expr {$y_row2 + $h_row2 + $channel}]

    # side columns: nulling resistor, Miller cap, bias string
    set centre   [expr {max($hw(ota1_diode), $hw(ota1_load), $hw(ota1_stage2))}]
    set x_zero   [expr {$centre + $gap}]
    set x_cap    [expr {$x_zero + $w(ota1_zero) + $cap_gap}]
    set x_string [expr {$x_cap + $w(ota1_miller) + $gap}]
    set y_cap    [expr {$top3 - $h(ota1_miller)}]
    set y_zero   [expr {$top3 - 600 - $h(ota1_zero)}]
    set y_string [expr {$y_mirror - 3000 - $h(ota1_string)}]

    # CCN's bottom plate (OUTN) sits on its inner side and CCP's on its
    # outer side, since the cap cannot be mirrored; the OUTN drop therefore
    # passes beside cmfb pair N, which moves out to clear it.
    set x_minus  [expr {$x_cap + [centre_x [dict get $miller MINUS]]}]
    set x_cmfb   [expr {max($hw(ota1_input) + $gap, $x_minus + 600)}]

    # metal3 tracks
    set x_outc   [expr {min($hw(ota1_load), $hw(ota1_stage2), $hw(ota1_input) - 620) - 700}]
    set x_n1     [expr {$x_outc - $pitch}]
    set x_avss   [expr {$hw(ota1_diode) - 1000}]
    set x_tail   0
    set x_in     $pitch
    set x_vcm    [expr {-2 * $pitch}]
    set x_cmr    [expr {2 * $pitch}]
    set x_nwell  [expr {3 * $pitch}]
    if {$x_n1 - $x_avss < 1000 || $x_avss - $x_cmr < 1000 || $x_n1 - $x_nwell < 1000} {
        fail "centre tracks collide: n1 $x_n1, avss $x_avss, cmr $x_cmr"
    }
    set first [expr {$x_cmfb + 620 + 800}]
    foreach net {cmc cmr vcm ct} {
        set track($net) $first
        incr first $cmfb_pitch
    }
    if {$first - $cmfb_pitch + 190 > $x_cmfb + $w(ota1_cmfb) - 620} {
        fail "cmfb pair is too narrow for its four tracks"
    }
    set x_rz     [expr {$x_zero + [half $w(ota1_zero)]}]
    set x_rb_in  [expr {$x_string + [half $w(ota1_string)]}]
    set x_rb_out [expr {$x_rb_in + $w(ota1_string) + $string_gap}]

    # guard ring round everything
    set left  [expr {-max($hw(ota1_mirror), $x_string + 2 * $w(ota1_string) + $string_gap)}]
    set right [expr {-$left}]
    set bottom [expr {min($y_stage2, $y_cap, $y_string, $y_zero - $extend - 190)}]
    set top   [expr {$y_mirror + $h(ota1_mirror)}]
    set open_w [expr {$right - $left + 2 * $margin}]
    set open_h [expr {$top - $bottom + 2 * $margin}]
    set ring [tiles::ring ota1_ring -width [um $open_w] -height [um $open_h]]
    lassign [dict get $ring VSS] layer px1 py1
    set inset [expr {[nm $px1] + 500}]
    set ring_h [lindex [size_of ota1_ring] 1]

    # placement
    load sdm2_ota1
    set x_ring [expr {$left - $margin - $inset}]
    set y_ring [expr {$bottom - $margin - $inset}]
    set edge_top    [expr {$y_ring + $ring_h}]
    set edge_bottom $y_ring
    set ring [put ota1_ring $x_ring $y_ring ring]

    set mirror [put ota1_mirror [expr {-$hw(ota1_mirror)}] $y_mirror mirror]
    set input  [put ota1_input  [expr {-$hw(ota1_input)}]  $y_row2 input]
    set cmfbp  [put ota1_cmfb   [expr {-$x_cmfb - $w(ota1_cmfb)}] $y_row2 cmfbp]
    set cmfbn  [put ota1_cmfb   $x_cmfb $y_row2 cmfbn]
    set diode  [put ota1_diode  [expr {-$hw(ota1_diode)}]  $y_diode diode]
    set load   [put ota1_load   [expr {-$hw(ota1_load)}]   $y_load load]
    set stage2 [put ota1_stage2 [expr {-$hw(ota1_stage2)}] $y_stage2 stage2]
    set ccp    [put ota1_miller [expr {-$x_cap - $w(ota1_miller)}] $y_cap ccp]
    set ccn    [put ota1_miller $x_cap $y_cap ccn]
    put ota1_zero   [expr {-$x_zero - $w(ota1_zero)}] $y_zero rzp
    put ota1_zero   $x_zero $y_zero rzn
    put ota1_string [expr {-$x_string - 2 * $w(ota1_string) - $string_gap}] $y_string rb1
    put ota1_string [expr {-$x_string - $w(ota1_string)}] $y_string rb2
    put ota1_string $x_string $y_string rb3
    put ota1_string [expr {$x_string + $w(ota1_string) + $string_gap}] $y_string rb4

    set ring_input  [ring_top $input $y_row2 $h(ota1_input)]
    set ring_cmfb   [ring_top $cmfbn $y_row2 $h(ota1_cmfb)]
    set line_cmc    [expr {$top3 + 1200}]
    set line_cmr    [expr {$top3 + 2400}]
    set line_vcm    [expr {$y_mirror - 2400}]
    set line_nr2    [expr {$y_mirror - 1200}]

    # mirror: bulk to sources, sources out to the n-well ring
    set y_s [centre_y [dict get $mirror S]]
    lassign [dict get $mirror B] layer bx1 by1 bx2
    set by [expr {$by1 + 180}]
    lassign [dict get $ring VDD] layer nx1 ny1 nx2
    foreach x [list [expr {$bx1 + 190}] [expr {$bx2 - 190}]] {
        via $x $by metal1 metal2
        path metal2 300 $x $by $x $y_s
    }
    lassign [dict get $mirror S] layer sx1 sy1 sx2
    foreach {x_end x_well} [list $sx1 [expr {$nx1 + 250}] $sx2 [expr {$nx2 - 250}]] {
        path metal2 300 $x_end $y_s $x_well $y_s
        via $x_well $y_s metal1 metal2
    }

    # bias string and VBP, IBIAS
    set rb_top    [expr {$y_string + $h(ota1_string)}]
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
    set x_vbp [expr {-$x_rb_out}]
    tap $mirror G $x_vbp
    set y_bias [tap $mirror D_bias $x_vbp]
    path metal3 $signal $x_vbp $rb_via $x_vbp $y_bias
    set x_ibias $x_rb_out
    tap $mirror CG $x_ibias
    path metal3 $signal $x_ibias $rb_via $x_ibias [expr {$edge_top - 150}]

    # tail
    set y_top [tap $mirror D_tail $x_tail]
    set y_bot [tap $input S $x_tail]
    path metal3 $signal $x_tail $y_top $x_tail $y_bot

    # inputs to the top edge
    foreach {x pin} [list [expr {-$x_in}] GA $x_in GB] {
        set y [tap $input $pin $x]
        path metal3 $signal $x $y $x [expr {$edge_top - 150}]
    }

    # input pair n-well to AVDD
    foreach x [list [expr {-$x_nwell}] $x_nwell] {
        via $x $ring_input metal1 metal3
        path metal3 $signal $x $ring_input $x [tap $mirror S $x]
    }

    # cmfb pairs: tails with their n-wells, VCM, CMC, CMR
    foreach {side pins branch} [list -1 $cmfbp D_cmfbp 1 $cmfbn D_cmfbn] {
        set x [expr {$side * $track(ct)}]
        path metal3 $signal $x [tap $mirror $branch $x] $x [tap $pins S $x]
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
    via $x_vcm $line_vcm metal2 metal3
    path metal3 $signal $x_vcm $line_vcm $x_vcm [expr {$edge_top - 150}]

    # CMC to the diode and the load gates, CMR to the diode
    via 0 $line_cmc metal2 metal3
    tap $diode GA 0
    tap $diode DA 0
    set y_ga [tap $load GA 0]
    path metal3 $signal 0 $line_cmc 0 $y_ga
    path metal2 380 0 $y_ga 0 [centre_y [dict get $load GB]]
    via $x_cmr $line_cmr metal2 metal3
    tap $diode GB $x_cmr
    path metal3 $signal $x_cmr $line_cmr $x_cmr [tap $diode DB $x_cmr]

    # AVSS: nmos sources and bulk rings down to the p+ ring
    lassign [dict get $ring VSS] layer vx1 vy1
    set y_vss [expr {$vy1 + 250}]
    foreach x [list [expr {-$x_avss}] $x_avss] {
        foreach {pins y0 height} [list $diode $y_diode $h(ota1_diode) \
                                       $load $y_load $h(ota1_load) \
                                       $stage2 $y_stage2 $h(ota1_stage2)] {
            via $x [ring_top $pins $y0 $height] metal1 metal3
            tap $pins S $x
        }
        via $x $y_vss metal1 metal3
        path metal3 $supply $x [ring_top $diode $y_diode $h(ota1_diode)] $x $y_vss
    }

    # N1P, N1N: input drains, load drains, second-stage gates, nulling resistors
    set y_rz_top    [expr {$y_zero + $h(ota1_zero) + $extend}]
    set y_rz_bottom [expr {$y_zero - $extend}]
    foreach {side drain load_drain gate} {-1 DA DA GA 1 DB DB GB} {
        set x [expr {$side * $x_n1}]
        set y1 [tap $input $drain $x]
        tap $load $load_drain $x
        set y2 [tap $stage2 $gate $x]
        via $x $y_rz_top metal2 metal3
        path metal3 $signal $x $y1 $x $y2
        set xr [expr {$side * $x_rz}]
        path metal1 300 $xr [expr {$y_zero + $h(ota1_zero) - 150}] $xr $y_rz_top
        via $xr $y_rz_top metal1 metal2
        path metal2 300 $xr $y_rz_top $x $y_rz_top
        path metal1 300 $xr [expr {$y_zero + 150}] $xr $y_rz_bottom
    }

    # ZP: RZP to CCP's top plate beside it
    set y_plus [centre_y [dict get $ccp PLUS]]
    set xr [expr {-$x_rz}]
    set xp [centre_x [dict get $ccp PLUS]]
    via $xr $y_rz_bottom metal1 metal3
    path metal3 $signal $xr $y_rz_bottom $xr $y_plus $xp $y_plus

    # ZN: RZN round the foot of CCN to its top plate on the far side
    set xp [centre_x [dict get $ccn PLUS]]
    via $x_rz $y_rz_bottom metal1 metal2
    path metal2 300 $x_rz $y_rz_bottom $xp $y_rz_bottom
    via $xp $y_rz_bottom metal2 metal3
    path metal3 $signal $xp $y_rz_bottom $xp $y_plus

    # OUTP, OUTN: second stage, cmfb gates, Miller caps, bottom edge
    set x [expr {-$x_outc}]
    path metal3 $signal $x [tap $mirror D_outp $x] $x [tap $stage2 DA $x]
    set x $x_outc
    path metal3 $signal $x [tap $mirror D_outn $x] $x [tap $stage2 DB $x]
    set x [expr {-$x_minus}]
    path metal3 $signal $x [tap $mirror D_outp $x] $x [tap $cmfbp GA $x]
    set x_outp [centre_x [dict get $ccp MINUS]]
    set x_outn [centre_x [dict get $ccn MINUS]]
    path metal3 $signal $x_outp [tap $mirror D_outp $x_outp] $x_outp [expr {$edge_bottom + 150}]
    tap $cmfbn GA $x_outn
    path metal3 $signal $x_outn [tap $mirror D_outn $x_outn] $x_outn [expr {$edge_bottom + 150}]

    # ports, in the order of the schematic
    set index 0
    foreach {name x edge} [list INP [expr {-$x_in}] $edge_top INN $x_in $edge_top \
                                OUTP $x_outp $edge_bottom OUTN $x_outn $edge_bottom \
                                VCM $x_vcm $edge_top IBIAS $x_ibias $edge_top] {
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
    tiles::write_gds sdm2_ota1 $file
}

if {[catch {draw_top [file join $root build gds sdm2_ota1.gds]} message]} {
    puts stderr "sdm2_ota1.tcl failed: $message"
    exit 1
}
quit -noprompt
