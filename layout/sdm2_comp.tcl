# ---------------------------------------------------------------------------
# sdm2_comp.tcl -- layout of the clocked comparator
# ---------------------------------------------------------------------------

# The OTA layout's helpers (paths, vias, taps, labels, size check) are shared.
source [file join [file dirname [file normalize [info script]]] sdm2_ota.tcl]

namespace eval comp {
    variable cell sdm2_comp

    # floorplan (nm)
    variable margin      2000   ;# blocks to the guard ring opening
    variable row_gap     1500   ;# between rows of blocks
    variable cross_gap   600    ;# crossing lines, pitch and clearance
    variable line_pitch  550    ;# input crossing lines under the pair
    variable logic_gap   760    ;# logic blocks to the axis
    variable latch_step  2000   ;# OP track to the latch gate track
    variable drain_c     600    ;# drain crossing tracks of the input pair
    variable drain_c2    1250
    variable drain_gap   1500   ;# crossing tracks to the pair's buses
    variable input_step  2000   ;# input tracks to their crossing tracks
    variable hop_inner   300    ;# where the latch inputs cross at the axis
    variable hop_outer   900
    variable tp_inner    700    ;# where INP and INN cross, clear of TP
    variable tp_outer    1300
    variable n_gap       500    ;# least space between nmos blocks in a row
    variable drain       1240   ;# logic drain tracks from the column edge
    variable clear       700    ;# metal3 track to a block edge
    variable signal      300    ;# metal3 and metal4 signal width

    # device groups, each drawn as one block
    variable groups {
        bias_n bias_p preamp_tail preamp_pair preamp_load
        tail input latch_n latch_p reset_out reset_x
        drive_p drive_n nor_p nor_n buffer_p buffer_n
    }
}

# ---------------------------------------------------------------------------
# size table
# ---------------------------------------------------------------------------

# One line a group: group w l m {devices}, in um as the schematic writes them.
proc comp::read_table {table} {
    variable groups
    set columns {}
    foreach group $groups {
        dict set columns $group {w l m}
    }
    return [ota::read_table $table $columns]
}

proc comp::size {group key} {
    variable sizes
    return [dict get $sizes $group $key]
}

# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------

# x of the gate tap of a device block from its left edge, in nm. The G bus
# of tiles::device runs from 600 nm before the first contact column to 600
# nm past the last, and every drain column crosses it in metal2. The tap
# goes on the source column of a two-finger device, or past the last column
# of a one-finger device, where no metal2 is.
proc comp::gate_x {pins w l nf} {
    lassign [dict get $pins G] layer x1
    set pitch [dict get [tiles::finger [expr {$w / $nf}] $l] pitch]
    set x0 [expr {$x1 + 600}]
    switch $nf {
        1 {return [expr {$x0 + $pitch + 410}]}
        2 {return [expr {$x0 + $pitch}]}
    }
    ota::fail "a block of $nf fingers has no gate tap"
}

# Draws every block; returns pins (nm), width, height and gate tap of each.
proc comp::draw_blocks {} {
    set blocks {}
    foreach group {tail input preamp_pair} {
        if {[size $group m] % 2} {
            ota::fail "$group m [size $group m] must split into two mirrored halves"
        }
    }
    foreach group {input preamp_pair} {
        set type [dict get {input nmos preamp_pair pmos} $group]
        set pins [tiles::pair comp_$group -type $type -w [size $group w] -l [size $group l] \
                      -units [expr {[size $group m] / 2}]]
        dict set blocks $group pins [ota::in_nm $pins]
    }

    # tail in two mirrored halves
    foreach {group type} {
        bias_n nmos bias_p pmos preamp_tail pmos preamp_load nmos
        tail nmos latch_n nmos latch_p pmos reset_out pmos reset_x pmos
        drive_p pmos drive_n nmos nor_p pmos nor_n nmos buffer_p pmos buffer_n nmos
    } {
        set nf [size $group m]
        if {$group eq "tail"} {set nf [expr {$nf / 2}]}
        set w [ota::nm [size $group w]]
        set l [ota::nm [size $group l]]
        set pins [ota::in_nm [tiles::device comp_$group -type $type \
                      -w [ota::um [expr {$w * $nf}]] -l [size $group l] -nf $nf]]
        dict set blocks $group pins $pins
        dict set blocks $group gate [gate_x $pins [expr {$w * $nf}] $l $nf]
    }

    dict for {block info} $blocks {
        lassign [ota::size_of comp_$block] width height
        dict set blocks $block w $width
        dict set blocks $block h $height
    }
    return $blocks
}

# ---------------------------------------------------------------------------
# routing pieces
# ---------------------------------------------------------------------------

# Via1 onto a G bus at x y, with metal2 and metal3 pads and a via2 above it.
proc comp::gate_tap {x y} {
    ota::cut $x $y via1
    ota::via $x $y metal2 metal3
}

# Centre y of the bus PIN of a placed block.
proc comp::pin_y {pins pin} {
    return [ota::centre_y [dict get $pins $pin]]
}

# Via1 from the metal2 bus PIN down to the bulk ring at both ends of the
# block, which ties a source bus to the block's own tap ring.
proc comp::bulk_ties {pins pin} {
    set y [pin_y $pins $pin]
    lassign [dict get $pins B] layer x1 y1 x2
    ota::via [expr {$x1 + 180}] $y metal1 metal2
    ota::via [expr {$x2 - 180}] $y metal1 metal2
}

# Joins net A from the left at ya to the right at yb, and net B from the
# right at ya to the left at yb, across the gap between -e and e. A drops
# at -c to ys, crosses to c2 and drops on to yb; B is its mirror image but
# crosses higher, at yt, where A's first drop passes under it. Both nets get
# the same lengths of each metal, and only their crossing lines differ.
proc comp::crossover {ya yb ys yt e c c2} {
    foreach {sign y} [list 1 $ys -1 $yt] {
        set near [expr {-$sign * $c}]
        set far  [expr {$sign * $c2}]
        ota::path metal2 300 [expr {-$sign * $e}] $ya $near $ya
        ota::cut $near $ya via2
        ota::path metal3 300 $near $ya $near $y
        ota::cut $near $y via2
        ota::path metal2 300 $near $y $far $y
        ota::cut $far $y via2
        ota::path metal3 300 $far $y $far $yb
        ota::cut $far $yb via2
        ota::path metal2 300 $far $yb [expr {$sign * $e}] $yb
    }
}

# Lines under a split pair from its GA tracks at -x and x, which the caller
# draws, to the GB bus of the other half at x2 and -x2. Each track takes the
# upper line y under its own half and the lower one under the other, and
# the right one dips under the left at the axis, between -outer and inner.
proc comp::gate_lines {left right x x2 y inner outer} {
    variable line_pitch
    set lower [expr {$y - $line_pitch}]
    set dip   [expr {$lower - $line_pitch}]
    ota::vias $x $y metal2 metal3
    ota::vias $x2 $lower metal2 metal3
    ota::paths metal3 300 $x2 $lower $x2 [ota::tap $right GB $x2]
    ota::tap $left GB [expr {-$x2}]

    # left track
    ota::path metal2 300 [expr {-$x}] $y [expr {-$inner}] $y
    ota::cut [expr {-$inner}] $y via2
    ota::path metal3 300 [expr {-$inner}] $y [expr {-$inner}] $lower
    ota::cut [expr {-$inner}] $lower via2
    ota::path metal2 300 [expr {-$inner}] $lower $x2 $lower

    # right track
    ota::path metal2 300 $inner $y $x $y
    ota::cut $inner $y via2
    ota::path metal3 300 $inner $y $inner $dip
    ota::cut $inner $dip via2
    ota::path metal2 300 [expr {-$outer}] $dip $inner $dip
    ota::cut [expr {-$outer}] $dip via2
    ota::path metal3 300 [expr {-$outer}] $dip [expr {-$outer}] $lower
    ota::cut [expr {-$outer}] $lower via2
    ota::path metal2 300 [expr {-$x2}] $lower [expr {-$outer}] $lower
}

# Places BLOCK on both sides of the axis, the left copy mirrored, with the
# right copy's lower left corner at x y. Returns the pins of both.
proc comp::both {blocks block x y name} {
    set width [dict get $blocks $block w]
    set left  [ota::put comp_$block [expr {-$x - $width}] $y ${name}_l x]
    set right [ota::put comp_$block $x $y ${name}_r]
    return [list $left $right]
}

# ---------------------------------------------------------------------------
# top cell
# ---------------------------------------------------------------------------

proc comp::build {table} {
    variable cell
    variable sizes
    set file [file join $::ota::root build gds $cell.gds]

    # a failed run leaves no GDS behind
    file delete $file
    if {[catch {
        set sizes [read_table $table]

        # ota::check_schematic reads the cell's name from ota::cell
        set ::ota::cell $cell
        ota::check_schematic $sizes
        draw_top $file
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}

proc comp::draw_top {file} {
    variable cell
    variable margin
    variable row_gap
    variable cross_gap
    variable line_pitch
    variable logic_gap
    variable latch_step
    variable drain_c
    variable drain_c2
    variable drain_gap
    variable input_step
    variable hop_inner
    variable hop_outer
    variable tp_inner
    variable tp_outer
    variable n_gap
    variable drain
    variable clear
    variable signal

    set blocks [draw_blocks]
    foreach block [dict keys $blocks] {
        set w($block) [dict get $blocks $block w]
        set h($block) [dict get $blocks $block h]
        if {[dict exists $blocks $block gate]} {
            set g($block) [dict get $blocks $block gate]
        }
    }

    # x of the right half; the left half is its mirror image about x = 0

    # input pair halves, crossed in the gap between them
    set e_pair      [expr {$drain_c2 + $drain_gap}]
    set input_outer [expr {$e_pair + $w(input)}]
    set x_in        [expr {$e_pair + [ota::half $w(input)]}]
    set x_in2       [expr {$x_in + $input_step}]

    # logic columns, nmos and pmos gate taps on one track
    set x $logic_gap
    foreach column {drive nor_r nor_q buffer} p {drive_p nor_p nor_p buffer_p} n {drive_n nor_n nor_n buffer_n} {
        set col_p($column) $p
        set col_n($column) $n
        set xp($column) $x
        set xn($column) [expr {$x + $g($p) - $g($n)}]
        set xg($column) [expr {$x + $g($p)}]
        set xd($column) [expr {$x + $drain}]
        incr x $w($p)
    }
    set logic_outer $x
    set previous {}
    foreach column {drive nor_r nor_q buffer} {
        set n $col_n($column)
        if {$xd($column) - 190 < $xn($column) || $xd($column) + 190 > $xn($column) + $w($n)
                || $xd($column) - 190 < $xp($column) + 620} {
            ota::fail "drain track of logic column $column is off its drain buses"
        }
        if {$previous ne {} && $xn($column) < $xn($previous) + $w($col_n($previous)) + $n_gap} {
            ota::fail "nmos blocks of logic columns $previous and $column are too close"
        }
        set previous $column
    }

    # latch, OP track straight into the R driver's gate
    set x_op  $xg(drive)
    set x_on  [expr {$x_op + $latch_step}]
    set x_lp  [expr {$x_on - $g(latch_p)}]
    set x_ln  [expr {$x_on - $g(latch_n)}]
    if {$x_op - 190 < $x_ln || $x_op - 190 < $x_lp + 620} {
        ota::fail "OP track is off the latch drain buses"
    }

    # resets beside the pmos latch, tail under the output reset so that
    # one CK track serves both
    set x_ro  [expr {$x_lp + $w(latch_p)}]
    set x_rx  [expr {$x_ro + $w(reset_out)}]
    set x_ck1 [expr {$x_ro + $g(reset_out)}]
    set x_ck2 [expr {$x_rx + $g(reset_x)}]
    set x_t   [expr {$x_ck1 - $g(tail)}]
    if {$x_t < $x_ln + $w(latch_n) + $n_gap} {
        ota::fail "tail half overlaps the nmos latch"
    }
    set x_xn  [expr {$x_t + $w(tail) + $clear}]
    if {$x_xn - 190 < $x_rx + 620 || $x_ck2 - $x_xn < 1000} {
        ota::fail "XN track does not fit under the X reset: xn $x_xn, ck $x_ck2"
    }
    set x_s   [expr {$x_ln + $w(latch_n) - 600}]
    set x_tv  [expr {$input_outer + $clear}]

    # preamplifier pair halves as the latch pair's, loads on the latch's
    # gate tracks, tail on the axis. The pmos pair's well lies outside its
    # ring and its buses end at the ring, so the halves go in by the well's
    # margin.
    set x_pre        [expr {$e_pair - [lindex [dict get $blocks preamp_pair pins B] 1]}]
    set preamp_outer [expr {$x_pre + $w(preamp_pair)}]
    set x_pin        [expr {$x_pre + [ota::half $w(preamp_pair)]}]
    set x_pin2       [expr {$x_pin + $input_step}]
    set x_load       [expr {$x_in - $g(preamp_load)}]
    set x_tail       [expr {-[ota::half $w(preamp_tail)]}]
    set x_tg         [expr {$x_tail + $g(preamp_tail)}]

    # bias under the tail, the VBP diode on the left and its NMOS on the
    # right, both inside the INN and INP lines
    set x_bias       [expr {$n_gap}]
    set x_vbn        [expr {$x_bias + $g(bias_n)}]
    set x_dn         [expr {$x_bias + 620}]
    set x_vbp        [expr {-$x_bias - $g(bias_p)}]
    if {$x_bias + max($w(bias_n), $w(bias_p)) > $x_pin - 150 - $clear} {
        ota::fail "bias blocks reach the INN and INP lines"
    }
    if {abs($x_dn - $x_vbn) < 1000} {
        ota::fail "VBP track of the bias NMOS is too close to its VBN track"
    }
    if {$x_dn != $x_tg && abs($x_dn - $x_tg) < 600} {
        ota::fail "VBP track of the bias NMOS neither meets nor clears the tail's gate track"
    }
    if {$x_load < $n_gap / 2} {
        ota::fail "preamplifier loads overlap at the axis"
    }
    if {$e_pair + 180 + 150 > -$x_tail - 360} {
        ota::fail "preamplifier bulk ties miss the tail's ring"
    }

    set right [expr {max($x_tv + 150, $logic_outer, $x_rx + $w(reset_x), $input_outer,
                         $preamp_outer, $x_pin2 + 150, $x_load + $w(preamp_load))}]

    # rows, bottom up, with the latch's gate lines under its pair
    set y_pair  0
    set y_upper [expr {$y_pair - 500}]
    set y_lower [expr {$y_upper - $line_pitch}]
    set y_dip   [expr {$y_lower - $line_pitch}]
    set y_c    [expr {$y_pair + $h(input) + $row_gap}]
    set h_c    [expr {max($h(latch_n), $h(tail))}]
    set y_on   [expr {$y_c + $h_c + $cross_gap}]
    set y_op   [expr {$y_on + $cross_gap}]
    set y_d    [expr {$y_op + $cross_gap + 200}]
    set h_d    [expr {max($h(latch_p), $h(reset_out), $h(reset_x))}]
    set y_ck   [expr {$y_d + $h_d + $row_gap / 2}]
    set y_ln   [expr {$y_ck + $row_gap / 2}]
    set h_ln   0
    set h_lp   0
    foreach column {drive nor_r nor_q buffer} {
        set h_ln [expr {max($h_ln, $h($col_n($column)))}]
        set h_lp [expr {max($h_lp, $h($col_p($column)))}]
    }
    set y_link [expr {$y_ln + $h_ln + $cross_gap}]
    set y_q    [expr {$y_link + $cross_gap + 100}]
    set y_qb   [expr {$y_q + $cross_gap}]
    set y_lp   [expr {$y_qb + $cross_gap + 100}]
    set top    [expr {$y_lp + $h_lp}]

    # preamplifier rows under the latch's gate lines, top down: loads,
    # pair, INP and INN crossing lines, tail
    set y_load   [expr {$y_dip - 150 - $row_gap / 2 - $h(preamp_load)}]
    set y_pre    [expr {$y_load - $row_gap - $h(preamp_pair)}]
    set y_pupper [expr {$y_pre - 500}]
    set y_pdip   [expr {$y_pupper - 2 * $line_pitch}]
    set y_tail   [expr {$y_pdip - 150 - $row_gap / 2 - $h(preamp_tail)}]
    set y_bias   [expr {$y_tail - $row_gap - max($h(bias_n), $h(bias_p))}]
    set bottom   $y_bias

    # guard ring round everything
    set open_w [expr {2 * $right + 2 * $margin}]
    set open_h [expr {$top - $bottom + 2 * $margin}]
    set ring [tiles::ring comp_ring -width [ota::um $open_w] -height [ota::um $open_h]]
    lassign [dict get $ring VSS] layer px1
    set inset [expr {[ota::nm $px1] + 500}]
    set ring_h [lindex [ota::size_of comp_ring] 1]

    # placement
    load $cell
    set x_ring [expr {-$right - $margin - $inset}]
    set y_ring [expr {$bottom - $margin - $inset}]
    set edge_top    [expr {$y_ring + $ring_h}]
    set edge_bottom $y_ring
    set ring [ota::put comp_ring $x_ring $y_ring ring]

    lassign [both $blocks preamp_pair $x_pre  $y_pre  preamp_pair] ql qr
    lassign [both $blocks preamp_load $x_load $y_load preamp_load] dl dr
    set qt [ota::put comp_preamp_tail $x_tail $y_tail preamp_tail]
    set bn [ota::put comp_bias_n $x_bias $y_bias bias_n]
    set bp [ota::put comp_bias_p [expr {-$x_bias - $w(bias_p)}] $y_bias bias_p x]
    lassign [both $blocks input   $e_pair $y_pair input]   il ir
    lassign [both $blocks tail    $x_t    $y_c    tail]    tl tr
    lassign [both $blocks latch_n $x_ln   $y_c    latch_n] nl nr
    lassign [both $blocks latch_p $x_lp   $y_d    latch_p] pl pr
    lassign [both $blocks reset_x $x_rx   $y_d    reset_x] rxl rxr
    foreach column {drive nor_r nor_q buffer} {
        set pins [both $blocks $col_n($column) $xn($column) $y_ln ${column}_n]
        set lnl($column) [lindex $pins 0]
        set lnr($column) [lindex $pins 1]
        set pins [both $blocks $col_p($column) $xp($column) $y_lp ${column}_p]
        set lpl($column) [lindex $pins 0]
        set lpr($column) [lindex $pins 1]
    }

    # source buses of each row in line
    foreach {row blocks_in_row pin} [list \
            D [list $pr $rxr] S \
            N [lmap c {drive nor_r nor_q buffer} {set lnr($c)}] S \
            P [lmap c {drive nor_r nor_q buffer} {set lpr($c)}] S] {
        set ys [lsort -unique [lmap pins $blocks_in_row {pin_y $pins $pin}]]
        if {[llength $ys] != 1} {
            ota::fail "source buses of row $row are at different heights: $ys"
        }
    }

    # ------------------------------------------------------------ preamplifier

    # The pair's left half holds XM29, so INN enters on the left and PP
    # leaves on the left, under the latch half that PP drives. PP is on the
    # left DA and right DB, PN on the right DA and left DB.
    set y_pp [expr {[pin_y $ql DB] + 3 * $line_pitch}]
    crossover [pin_y $ql DA] [pin_y $ql DB] $y_pp [expr {$y_pp + 2 * $line_pitch}] \
        $e_pair $drain_c $drain_c2

    # INN and INP from the bottom edge, crossed under the pair
    set x [expr {-$x_pin}]
    ota::paths metal3 $signal $x [ota::tap $ql GA $x] $x [expr {$edge_bottom + 150}]
    ota::tap $qr GA $x_pin
    gate_lines $ql $qr $x_pin $x_pin2 $y_pupper $tp_inner $tp_outer

    # AVDD: bulk rings to the tail's ring and out to the n+ ring, shield
    # between drains and input lines
    lassign [dict get $ring VSS] layer vx1 vy1 vx2 vy2
    lassign [dict get $ring VDD] layer wx1 wy1 wx2
    lassign [dict get $qr B] layer bx1 by1 bx2
    set y_shield [expr {$by1 + 180}]
    set x [expr {$bx1 + 180}]
    ota::paths metal1 300 $x $y_shield $x [ota::ring_top $qt $y_tail $h(preamp_tail)]
    ota::vias [expr {$bx1 + 180}] $y_shield metal1 metal2
    ota::vias [expr {$bx2 - 180}] $y_shield metal1 metal2
    ota::path metal2 300 [expr {-$wx2 + 250}] $y_shield [expr {$wx2 - 250}] $y_shield
    ota::vias [expr {$wx2 - 250}] $y_shield metal1 metal2

    # TP: pair sources bridged in the gap, down the axis to the tail drain
    set y_tp [pin_y $qr S]
    ota::bridge $ql S $e_pair
    ota::cut 0 $y_tp via2
    ota::path metal3 $signal 0 $y_tp 0 [ota::tap $qt D 0]

    # AVDD: tail source to its ring
    bulk_ties $qt S

    # VBN: bias gate to the bottom edge
    gate_tap $x_vbn [pin_y $bn G]
    ota::path metal3 $signal $x_vbn [pin_y $bn G] $x_vbn [expr {$edge_bottom + 150}]

    # VBP: diode, bias drain and tail gate on one track at the tail's gate
    set y_vbp [pin_y $qt G]
    gate_tap $x_vbp [pin_y $bp G]
    ota::tap $bp D $x_vbp
    ota::path metal2 380 $x_vbp [pin_y $bp G] $x_vbp [pin_y $bp D]
    ota::path metal3 380 $x_vbp [pin_y $bp G] $x_vbp [pin_y $bp D]
    ota::path metal3 $signal $x_vbp [pin_y $bp D] $x_vbp $y_vbp
    gate_tap $x_tg $y_vbp
    ota::path metal3 $signal $x_dn [ota::tap $bn D $x_dn] $x_dn $y_vbp
    ota::path metal3 $signal $x_vbp $y_vbp [expr {max($x_dn, $x_tg)}] $y_vbp

    # AVSS: bias NMOS source, its ring to the p+ ring
    bulk_ties $bn S
    lassign [dict get $bn B] layer tx1 ty1 tx2
    ota::path metal1 300 [expr {$tx2 - 180}] [expr {$ty1 + 180}] [expr {$tx2 - 180}] [expr {$vy1 + 250}]

    # AVDD: diode source out to the n+ ring
    bulk_ties $bp S
    set y_bs [pin_y $bp S]
    ota::path metal2 300 [expr {-$x_bias - $w(bias_p) + 620}] $y_bs [expr {-$wx2 + 250}] $y_bs
    ota::via [expr {-$wx2 + 250}] $y_bs metal1 metal2

    # AVSS: load sources out to the p+ ring
    set y_ls [pin_y $dr S]
    bulk_ties $dl S
    bulk_ties $dr S
    ota::paths metal2 300 [expr {$x_load + $w(preamp_load) - 620}] $y_ls [expr {$vx2 - 250}] $y_ls
    ota::vias [expr {$vx2 - 250}] $y_ls metal1 metal2

    # ------------------------------------------------------------ input pair

    # XP on the left DA and right DB, XN on the right DA and left DB. The
    # sources are not bridged between the halves, so that TAIL lies beside
    # neither XP nor XN.
    set y_da [pin_y $il DA]
    set y_xp [expr {[pin_y $il DB] + 3 * $line_pitch}]
    crossover $y_da [pin_y $il DB] $y_xp [expr {$y_xp + 2 * $line_pitch}] \
        $e_pair $drain_c $drain_c2

    # PP and PN from the preamplifier's DA buses through the loads, which
    # are diodes, to the GA bus of their own half, and under the pair to the
    # GB bus of the other. Crossing here and not between the halves keeps
    # them away from XP and XN, where 0.1 fF of imbalance moves the offset
    # by 0.2 to 0.8 mV.
    set x [expr {-$x_in}]
    ota::paths metal3 $signal $x [ota::tap $il GA $x] $x [ota::tap $ql DA $x]
    ota::tap $ir GA $x_in
    ota::tap $qr DA $x_in
    # the gate and drain pads of each load are closer than the metal2 and
    # metal3 spacing, so they are merged
    foreach side {-1 1} load [list $dl $dr] {
        set x [expr {$side * $x_in}]
        gate_tap $x [pin_y $load G]
        ota::tap $load D $x
        ota::path metal2 380 $x [pin_y $load G] $x [pin_y $load D]
        ota::path metal3 380 $x [pin_y $load G] $x [pin_y $load D]
    }
    gate_lines $il $ir $x_in $x_in2 $y_upper $hop_inner $hop_outer

    # bulk rings to the p+ ring's sides, shield between drains and gate lines
    lassign [dict get $ir B] layer bx1 by1 bx2
    set y_shield [expr {$by1 + 180}]
    ota::vias [expr {$bx1 + 180}] $y_shield metal1 metal2
    ota::vias [expr {$bx2 - 180}] $y_shield metal1 metal2
    ota::path metal2 300 [expr {-$vx2 + 250}] $y_shield [expr {$vx2 - 250}] $y_shield
    ota::vias [expr {$vx2 - 250}] $y_shield metal1 metal2

    # ------------------------------------------------------------ tail

    # TAIL: pair sources out past the pair and up to the tail drains. The
    # sides join in metal4 below the nmos latch, away from the ON and OP
    # crossing lines.
    set y_s [pin_y $ir S]
    set y_td [pin_y $tr D]
    set y_mid [expr {$y_pair + $h(input) + $row_gap / 2}]
    ota::paths metal2 300 $input_outer $y_s $x_tv $y_s
    ota::vias $x_tv $y_s metal2 metal3
    ota::paths metal3 $signal $x_tv $y_s $x_tv $y_td
    ota::vias $x_tv $y_td metal2 metal3
    ota::paths metal2 300 [expr {$x_t + $w(tail)}] $y_td $x_tv $y_td
    ota::vias $x_tv $y_mid metal3 metal4
    ota::path metal4 $signal [expr {-$x_tv}] $y_mid $x_tv $y_mid

    # AVSS: tail sources, tail and nmos latch rings
    set y_ts [pin_y $tr S]
    bulk_ties $tl S
    bulk_ties $tr S
    ota::paths metal2 300 [expr {$x_t + $w(tail)}] $y_ts [expr {$vx2 - 250}] $y_ts
    ota::vias [expr {$vx2 - 250}] $y_ts metal1 metal2
    lassign [dict get $nr B] layer nx1 ny1 nx2 ny2
    ota::paths metal1 300 $nx2 [expr {$ny1 + 180}] $x_t [expr {$ny1 + 180}]

    # ------------------------------------------------------------ latch

    # XP, XN to the nmos latch sources and X resets
    ota::paths metal2 300 $x_s $y_da $x_s [pin_y $nr S]
    set y_rx [pin_y $rxr D]
    ota::paths metal3 $signal $x_xn [ota::tap $ir DA $x_xn] $x_xn $y_rx
    ota::tap $il DA [expr {-$x_xn}]
    ota::tap $rxl D [expr {-$x_xn}]
    ota::tap $rxr D $x_xn

    # ON, OP: drain and gate tracks, crossed in metal4
    set y_pd [pin_y $pr D]
    foreach {side nmos pmos} [list -1 $nl $pl 1 $nr $pr] {
        set x [expr {$side * $x_op}]
        ota::tap $nmos D $x
        ota::tap $pmos D $x
        gate_tap [expr {$side * $x_on}] [pin_y $nmos G]
        gate_tap [expr {$side * $x_on}] [pin_y $pmos G]
    }
    ota::paths metal3 $signal $x_on [pin_y $nr G] $x_on [pin_y $pr G]
    foreach {y from to} [list $y_on [expr {-$x_op}] $x_on $y_op $x_op [expr {-$x_on}]] {
        ota::via $from $y metal3 metal4
        ota::via $to $y metal3 metal4
        ota::path metal4 $signal $from $y $to $y
    }

    # AVDD: latch and X reset sources
    set y_ps [pin_y $pr S]
    foreach {left right} [list $pl $pr $rxl $rxr] {
        bulk_ties $left S
        bulk_ties $right S
    }
    ota::paths metal2 300 [expr {$x_lp + 620}] $y_ps [expr {$wx2 - 250}] $y_ps
    ota::vias [expr {$wx2 - 250}] $y_ps metal1 metal2

    # ------------------------------------------------------------ clock

    # CK from the top edge to the resets and tail halves
    set y_tg [pin_y $tr G]
    ota::path metal3 $signal 0 $y_ck 0 [expr {$edge_top - 150}]
    ota::via 0 $y_ck metal3 metal4
    ota::path metal4 $signal [expr {-$x_ck2}] $y_ck $x_ck2 $y_ck
    foreach x [list $x_ck1 $x_ck2] {
        ota::vias $x $y_ck metal3 metal4
    }
    foreach side {-1 1} {
        gate_tap [expr {$side * $x_ck1}] $y_tg
        gate_tap [expr {$side * $x_ck2}] [pin_y $rxr G]
    }
    ota::paths metal3 $signal $x_ck1 $y_tg $x_ck1 $y_ck
    ota::paths metal3 $signal $x_ck2 [pin_y $rxr G] $x_ck2 $y_ck

    # ------------------------------------------------------------ output resets

    # ON and OP over the X resets, CK from the tail's track
    lassign [both $blocks reset_out $x_ro $y_d reset_out] rol ror
    if {[pin_y $ror S] != $y_ps} {
        ota::fail "source bus of the output reset is off the latch's AVDD line"
    }
    bulk_ties $rol S
    bulk_ties $ror S
    set x_drop [expr {$x_ro + 620 + $clear}]
    ota::paths metal2 300 [expr {$x_lp + $w(latch_p) - 620}] $y_pd $x_drop $y_pd
    ota::vias $x_drop $y_pd metal2 metal3
    ota::paths metal3 $signal $x_drop $y_pd $x_drop [ota::tap $ror D $x_drop]
    ota::tap $rol D [expr {-$x_drop}]
    gate_tap $x_ck1 [pin_y $ror G]
    gate_tap [expr {-$x_ck1}] [pin_y $ror G]

    # ------------------------------------------------------------ logic

    # gate tracks
    set x $x_op
    gate_tap $x [pin_y $lnr(drive) G]
    gate_tap [expr {-$x}] [pin_y $lnl(drive) G]
    gate_tap $x [pin_y $lpr(drive) G]
    gate_tap [expr {-$x}] [pin_y $lpl(drive) G]
    ota::paths metal3 $signal $x [pin_y $nr D] $x [pin_y $lpr(drive) G]
    foreach column {nor_r nor_q buffer} {
        set x $xg($column)
        foreach side {-1 1} nmos [list $lnl($column) $lnr($column)] pmos [list $lpl($column) $lpr($column)] {
            gate_tap [expr {$side * $x}] [pin_y $nmos G]
            gate_tap [expr {$side * $x}] [pin_y $pmos G]
        }
        ota::paths metal3 $signal $x [pin_y $lnr($column) G] $x [pin_y $lpr($column) G]
    }

    # drain tracks of R, Q and DB
    foreach column {drive nor_q buffer} {
        set x $xd($column)
        foreach side {-1 1} nmos [list $lnl($column) $lnr($column)] pmos [list $lpl($column) $lpr($column)] {
            ota::tap $nmos D [expr {$side * $x}]
            ota::tap $pmos D [expr {$side * $x}]
        }
        ota::paths metal3 $signal $x [pin_y $lnr($column) D] $x [pin_y $lpr($column) D]
    }

    # R and Q to their gate tracks
    foreach {from to} [list $xd(drive) $xg(nor_r) $xd(nor_q) $xg(buffer)] {
        ota::vias $from $y_link metal2 metal3
        ota::vias $to $y_link metal2 metal3
        ota::paths metal2 300 $from $y_link $to $y_link
    }

    # Q across the NOR nmos drains
    set y_qn [pin_y $lnr(nor_r) D]
    ota::paths metal2 300 [expr {$xn(nor_r) + $w($col_n(nor_r))}] $y_qn $xn(nor_q) $y_qn

    # NQ in the notch between the NOR pmos blocks
    set x $xp(nor_q)
    set y_top [pin_y $lpr(nor_r) D]
    set y_bottom [pin_y $lpr(nor_q) S]
    ota::paths metal2 300 [expr {$x - 620}] $y_top $x $y_top
    ota::paths metal2 300 $x $y_bottom [expr {$x + 620}] $y_bottom
    ota::vias $x $y_top metal2 metal3
    ota::vias $x $y_bottom metal2 metal3
    ota::paths metal3 $signal $x $y_bottom $x $y_top

    # Q and QB crossed in metal4
    foreach {y from to} [list $y_q $xd(nor_q) [expr {-$xg(nor_q)}] $y_qb [expr {-$xd(nor_q)}] $xg(nor_q)] {
        ota::via $from $y metal3 metal4
        ota::via $to $y metal3 metal4
        ota::path metal4 $signal $from $y $to $y
    }

    # D and DB to the top edge
    set x $xd(buffer)
    ota::paths metal3 $signal $x [pin_y $lpr(buffer) D] $x [expr {$edge_top - 150}]

    # AVSS: logic nmos sources
    set y_ns [pin_y $lnr(drive) S]
    foreach column {drive nor_r nor_q buffer} {
        bulk_ties $lnl($column) S
        bulk_ties $lnr($column) S
    }
    ota::paths metal2 300 $xn(drive) $y_ns [expr {$vx2 - 250}] $y_ns
    ota::vias [expr {$vx2 - 250}] $y_ns metal1 metal2

    # AVDD: logic pmos sources. The QB-gated NOR half has NQ for its
    # source, so its bulk ring joins its neighbours' in metal1.
    set y_lps [pin_y $lpr(drive) S]
    foreach column {drive nor_r buffer} {
        bulk_ties $lpl($column) S
        bulk_ties $lpr($column) S
    }
    ota::paths metal2 300 [expr {$xp(drive) + 620}] $y_lps [expr {$xp(nor_q) - 620}] $y_lps
    ota::paths metal2 300 [expr {$xp(buffer) + 620}] $y_lps [expr {$wx2 - 250}] $y_lps
    ota::vias [expr {$wx2 - 250}] $y_lps metal1 metal2
    lassign [dict get $lpr(nor_r) B] layer bx1 by1
    set y_strap [expr {$by1 + 180}]
    ota::paths metal1 300 [expr {$xp(nor_r) + $w(nor_p) - 620}] $y_strap [expr {$xp(buffer) + 620}] $y_strap

    # ------------------------------------------------------------ labels

    # inner nets, on their own metal
    set y_qm  [ota::half [expr {$y_qn + $y_link}]]
    set y_pl [expr {$y_load - $row_gap / 2}]
    foreach {name layer x y} [list \
            TP   metal3 0 [expr {$y_tail + $h(preamp_tail) + $row_gap / 4}] \
            VBP  metal3 $x_vbp [expr {$y_tail - $row_gap / 2}] \
            PP   metal3 [expr {-$x_in}] $y_pl \
            PN   metal3 $x_in $y_pl \
            TAIL metal3 $x_tv [expr {$y_mid + 1500}] \
            XP   metal2 [expr {-$x_s}] $y_mid \
            XN   metal2 $x_s $y_mid \
            ON   metal3 [expr {-$x_op}] [expr {$y_d + 600}] \
            OP   metal3 $x_op [expr {$y_d + 600}] \
            S    metal3 [expr {-$xd(drive)}] $y_link \
            R    metal3 $xd(drive) $y_link \
            NQB  metal3 [expr {-$xp(nor_q)}] [ota::half [expr {$y_top + $y_bottom}]] \
            NQ   metal3 $xp(nor_q) [ota::half [expr {$y_top + $y_bottom}]] \
            QB   metal3 [expr {-$xd(nor_q)}] $y_qm \
            Q    metal3 $xd(nor_q) $y_qm] {
        ota::net_label $name $layer $x $y
    }

    # ports, in the order of the schematic
    set index 0
    foreach {name x edge} [list INP $x_pin $edge_bottom INN [expr {-$x_pin}] $edge_bottom \
                                CK 0 $edge_top D [expr {-$xd(buffer)}] $edge_top \
                                DB $xd(buffer) $edge_top VBN $x_vbn $edge_bottom] {
        set y [expr {$edge == $edge_top ? $edge - 500 : $edge + 500}]
        ota::port_label $name metal3 [expr {$x - 150}] $edge [expr {$x + 150}] $y [incr index]
    }
    foreach {name pin} {AVDD VDD AVSS VSS} {
        lassign [dict get $ring $pin] layer x1 y1 x2 y2
        box values -1um [ota::um $y1]um 1um [ota::um $y2]um
        paint metal1
        ota::port_label $name metal1 -1000 $y1 1000 $y2 [incr index]
    }

    puts "sdm2_comp: guard ring opening [ota::um $open_w] x [ota::um $open_h] um"
    file mkdir [file dirname $file]
    tiles::write_gds $cell $file
}

# ---------------------------------------------------------------------------
# sizes
# ---------------------------------------------------------------------------

# group       w     l     m   devices of cells/sdm2_comp.spice
comp::build {
    bias_n       1     4     1   {XM32}
    bias_p       1     4     1   {XM33}
    preamp_tail  1     4     1   {XM27}
    preamp_pair  4     2     4   {XM28 XM29}
    preamp_load  1     4     1   {XM30 XM31}
    tail         4     0.45  4   {XM0}
    input        4     1     4   {XM1 XM2}
    latch_n      4     1     2   {XM3 XM4}
    latch_p      4     1     2   {XM5 XM6}
    reset_out    1     0.4   1   {XM7 XM8}
    reset_x      1     0.4   1   {XM9 XM10}
    drive_p      1     0.4   1   {XM11 XM13}
    drive_n      0.5   0.45  1   {XM12 XM14}
    nor_p        2     0.4   1   {XM15 XM16 XM19 XM20}
    nor_n        0.5   0.45  1   {XM17 XM18 XM21 XM22}
    buffer_p     2     0.4   1   {XM23 XM25}
    buffer_n     1     0.45  1   {XM24 XM26}
}
quit -noprompt
