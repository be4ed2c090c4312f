# ---------------------------------------------------------------------------
# generate.tcl -- writes the synthetic cases of the ota benches
# ---------------------------------------------------------------------------
#
# Run as `tclsh tests/cases/ota/generate.tcl`. The files have the layout that
# benches/ota.sp, ota1.sp and ota2.sp write with wrdata and print, so base/
# doubles as an example of each file. Every other folder holds only the files
# that differ from base/. Every folder here is written anew on each run.

set pi [expr {acos(-1)}]
set here [file dirname [file normalize [info script]]]

source [file join $here .. .. .. benches complex.tcl]

# ---------------------------------------------------------------------------
# writing
# ---------------------------------------------------------------------------

proc row {values} {
    set line ""
    foreach value $values {
        append line [format " %19.12e" $value]
    }
    return $line
}

proc header {names} {
    set line ""
    foreach name $names {
        append line [format " %-19s" $name]
    }
    return $line
}

proc save {folder name lines} {
    file mkdir [file join $::here $folder]
    set channel [open [file join $::here $folder $name] w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Frequencies from start, ten a decade, up to 1 GHz, as the decks sweep.
proc grid {start} {
    set result {}
    set first [expr {round(10*log10($start))}]
    for {set k $first} {$k <= 90} {incr k} {
        lappend result [expr {pow(10, $k/10.0)}]
    }
    return $result
}

# ---------------------------------------------------------------------------
# loop gains
# ---------------------------------------------------------------------------

# T0/((1 + jf/f1)(1 + jf/f2)) with T0 set for |T| = 1 at fc.
proc twopole {f f1 f2 fc} {
    set t0 [expr {hypot(1, $fc/$f1)*hypot(1, $fc/$f2)}]
    return [cdiv [list $t0 0] [cmul [list 1 [expr {$f/$f1}]] [list 1 [expr {$f/$f2}]]]]
}

# f2 for a wanted margin: 180 - atan(fc/f1) - atan(fc/f2) = margin.
proc pole {margin f1 fc} {
    set degree [expr {acos(-1)/180}]
    set rest [expr {(180 - $margin)*$degree - atan($fc/$f1)}]
    return [expr {$fc/tan($rest)}]
}

# Middlebrook file for a known T, from a margin and a crossover or, with
# margin "hand", the hand-computed loop of ota_post.test. With r the ratio of
# the driver to the load impedance, Tv = T + (1 + T) r and Ti = T + (1 + T)/r.
# vy and iy are scaled by an arbitrary complex number so that the post script
# has to divide.
proc loopfile {folder name margin fc start} {
    set f1 1e3
    if {$margin eq "hand"} {
        set f2 [expr {10e6*sqrt(3)}]
        set fc 10e6
    } else {
        set f2 [pole $margin $f1 $fc]
    }
    set r {0.05 0.02}
    set scale {0.5 0.1}
    set lines [list [header {frequency vx vx vy vy ix ix iy iy}]]
    foreach f [grid $start] {
        set t [twopole $f $f1 $f2 $fc]
        set one [cadd {1 0} $t]
        set tv [cadd $t [cmul $one $r]]
        set ti [cadd $t [cdiv $one $r]]
        set vx [cneg [cmul $tv $scale]]
        set ix [cneg [cmul $ti $scale]]
        lappend lines [row [list $f {*}$vx {*}$scale {*}$ix {*}$scale]]
    }
    save $folder $name $lines
}

# CMFB file, the closed-loop response H = T/(1 + T) to VCM.
proc cmfile {folder name margin} {
    set f1 1e3
    set fc 5e6
    set f2 [pole $margin $f1 $fc]
    set lines [list [header {frequency vocm vocm vcmd vcmd}]]
    foreach f [grid 100] {
        set t [twopole $f $f1 $f2 $fc]
        set h [cdiv $t [cadd {1 0} $t]]
        lappend lines [row [list $f {*}$h 1 0]]
    }
    save $folder $name $lines
}

# ---------------------------------------------------------------------------
# gain
# ---------------------------------------------------------------------------

# One pole at fp, gains in dB at the mid, low and high common mode.
proc gainfile {folder k mid lo hi} {
    set fp 2e3
    set lines [list [header {frequency ad_mid ad_mid ad_lo ad_lo ad_hi ad_hi}]]
    foreach f [grid 10] {
        set values [list $f]
        foreach db [list $mid $lo $hi] {
            set a0 [expr {pow(10, $db/20.0)}]
            lappend values {*}[cdiv [list $a0 0] [list 1 [expr {$f/$fp}]]]
        }
        lappend lines [row $values]
    }
    save $folder ota_gain$k.txt $lines
}

# ---------------------------------------------------------------------------
# step
# ---------------------------------------------------------------------------

# Edges at 50 ns and 551 ns, end at 1.05 us, as the decks step, and a swing
# of 0.25 V an output. Samples lie every 5 ns from 0 and from the second edge.
set edges [list 50e-9 551e-9 1.05e-6 0.25]

proc steptimes {} {
    lassign $::edges first second end
    set times {}
    for {set n 0} {$n*5e-9 < $second - 1e-12} {incr n} {
        lappend times [expr {$n*5e-9}]
    }
    for {set n 0} {$second + $n*5e-9 < $end - 1e-12} {incr n} {
        lappend times [expr {$second + $n*5e-9}]
    }
    lappend times $end
    return $times
}

# Each output moves on a straight ramp at its own slope (V/us): outp up and
# outn down at the first edge, back at the second. Every ramp ends on a
# sample, so the common-mode excursion is sampled at its peak. An output with
# a rise of 0 stays where it is.
proc stepfile {folder k rise fall back return} {
    lassign $::edges first second end swing
    set low [expr {1.65 - $swing/2}]
    set high [expr {1.65 + $swing/2}]
    set lines [list [header {time outp outn}]]
    foreach t [steptimes] {
        if {$t <= $second} {
            set up [expr {max(0.0, min($swing, ($t - $first)*$rise*1e6))}]
            set down [expr {max(0.0, min($swing, ($t - $first)*$fall*1e6))}]
            set outp [expr {$low + $up}]
            set outn [expr {$high - $down}]
        } else {
            set down [expr {min($swing, ($t - $second)*$back*1e6)}]
            set up [expr {min($swing, ($t - $second)*$return*1e6)}]
            set outp [expr {$rise > 0 ? $high - $down : $low}]
            set outn [expr {$low + $up}]
        }
        lappend lines [row [list $t $outp $outn]]
    }
    save $folder ota${k}_step.txt $lines
}

# Straight lines through a list of {time value} corners, flat past the ends.
proc ramp {corners t} {
    lassign [lindex $corners 0] timeold valueold
    if {$t <= $timeold} {
        return $valueold
    }
    foreach corner [lrange $corners 1 end] {
        lassign $corner time value
        if {$t <= $time} {
            return [expr {$valueold + ($value - $valueold)*($t - $timeold)/($time - $timeold)}]
        }
        lassign $corner timeold valueold
    }
    return $valueold
}

# The first edge as on the OTA, with OUTP - OUTN rising at 5 V/us for 100 ns.
# OUTN is kicked 0.5 V up in 5 ns, falls 0.65 V in the next 15 ns and creeps
# the last 0.1 V in 80 ns. The second edge is that of base/.
proc kickfile {folder k} {
    lassign $::edges first second end swing
    set low [expr {1.65 - $swing/2}]
    set high [expr {1.65 + $swing/2}]
    set outn [list [list $first $high] [list [expr {$first + 5e-9}] [expr {$high + 0.5}]] \
        [list [expr {$first + 20e-9}] [expr {$high - 0.15}]] [list [expr {$first + 100e-9}] $low] \
        [list $second $low] [list [expr {$second + 125e-9}] $high]]
    set differential [list [list $first [expr {-$swing}]] [list [expr {$first + 100e-9}] $swing]]
    set back [list [list $second $high] [list [expr {$second + 20e-9}] $low]]
    set lines [list [header {time outp outn}]]
    foreach t [steptimes] {
        set n [ramp $outn $t]
        if {$t <= $second} {
            set p [expr {$n + [ramp $differential $t]}]
        } else {
            set p [ramp $back $t]
        }
        lappend lines [row [list $t $p $n]]
    }
    save $folder ota${k}_step.txt $lines
}

# ---------------------------------------------------------------------------
# operating point
# ---------------------------------------------------------------------------

set devices {mb1 mt1 ms1p ms1n mc1p mc1n mt2}
set levels  {lo mid hi}

# Saturation margins of base/ in V. The bottom devices sit 0.2 to 0.25 V
# apart by 10 mV, least at VCM, and MT2 above them all. OTA 2 has 5 mV more.
proc margins {k} {
    set result [dict create]
    foreach device $::devices base {0.200 0.210 0.220 0.230 0.240 0.250 {}} {
        foreach level $::levels offset {0.002 0.001 0.003} tail {0.300 0.280 0.260} {
            set value [expr {$device eq "mt2" ? $tail : $base + $offset}]
            dict set result sat_${device}_$level [expr {$value + ($k - 1)*0.005}]
        }
    }
    return $result
}

# Operating point file of OTA k, with values of base/ changed by a dict.
proc opfile {folder k {changes {}}} {
    set values [dict create vocm_lo 1.649 vocm_mid 1.651 vocm_hi 1.652]
    set values [dict merge $values [margins $k]]
    dict set values vcm_v 1.65
    dict set values iavdd [expr {$k == 1 ? 75e-6 : 45e-6}]
    dict set values vibias 2.17
    dict set values step_up_s 5e-8
    dict set values step_down_s 5.51e-7
    dict set values step_end_s 1.05e-6
    foreach {net value} {vbp 2.31 nb 3.08 nt 3.07 nsp 3.06 nsn 3.06 ncp 3.08 ncn 3.08 tail 2.5} {
        dict set values net_$net $value
    }
    set lines {}
    foreach {name value} [dict merge $values $changes] {
        if {![catch {format %.12e $value} text]} {
            set value $text
        }
        lappend lines "$name = $value"
    }
    save $folder ota${k}_op.txt $lines
}

# ---------------------------------------------------------------------------
# cases
# ---------------------------------------------------------------------------

foreach folder [glob -nocomplain -type d [file join $here *]] {
    file delete -force $folder
}

# base: the ota deck of both OTAs and the decks of each
foreach k {1 2} {
    set more [expr {$k - 1}]
    gainfile base $k [expr {72 + $more}] [expr {70 + $more}] [expr {74 + $more}]
    loopfile base ota_loop${k}_ph1.txt [expr {70 + $more}] 10e6 10
    loopfile base ota_loop${k}_ph2.txt [expr {65 + $more}] 7e6 10
    opfile base $k
    foreach {level phase margin fc} {lo 1 72 10e6 lo 2 66 7e6 hi 1 70 10e6 hi 2 64 7e6} {
        loopfile base ota${k}_loop_${level}_ph$phase.txt [expr {$margin + $more}] $fc 100
    }
    cmfile base ota${k}_cmloop_ph1.txt [expr {75 + $more}]
    cmfile base ota${k}_cmloop_ph2.txt [expr {72 + $more}]
    stepfile base $k 5 10 12.5 2
}

foreach k {1 2} {

    # hand-computed loop
    loopfile hand ota_loop${k}_ph2.txt hand {} 10
    loopfile hand ota${k}_loop_hi_ph2.txt hand {} 100

    # gain: limits and each common mode the least
    gainfile gain_below $k 72 59.9 74
    gainfile gain_above $k 72 60.1 74
    gainfile gain_mid $k 68 70 74
    gainfile gain_hi $k 72 70 68

    # margin at VCM: limits and phase 1 the least
    loopfile pm_below ota_loop${k}_ph2.txt 59.9 12.5e6 10
    loopfile pm_above ota_loop${k}_ph2.txt 60.1 12.5e6 10
    loopfile pm_order ota_loop${k}_ph1.txt 62 10e6 10

    # margin at the edges: limits and each other member the least
    loopfile edges_below ota${k}_loop_hi_ph2.txt 59.9 12.5e6 100
    loopfile edges_above ota${k}_loop_hi_ph2.txt 60.1 12.5e6 100
    foreach {level phase} {lo 1 lo 2 hi 1} {
        loopfile edges_${level}_ph$phase ota${k}_loop_${level}_ph$phase.txt 62 10e6 100
    }

    # CMFB margin: limits and phase 1 the least
    cmfile cmpm_below ota${k}_cmloop_ph2.txt 44.9
    cmfile cmpm_above ota${k}_cmloop_ph2.txt 45.1
    cmfile cm_order ota${k}_cmloop_ph1.txt 50

    # common-mode error: limits and each level the largest
    opfile cmerr_below $k {vocm_hi 1.6999}
    opfile cmerr_above $k {vocm_lo 1.5999}
    opfile cmerr_lo $k {vocm_lo 1.645}
    opfile cmerr_mid $k {vocm_mid 1.6446}

    # saturation: limits, and each device at each level the least
    opfile sat_below $k {sat_mc1n_hi 0.0499}
    opfile sat_above $k {sat_mc1n_hi 0.0501}
    opfile tailsat_below $k {sat_mt2_lo 0.0499}
    opfile tailsat_above $k {sat_mt2_lo 0.0501}
    foreach device $devices {
        foreach level $levels {
            opfile sat_${device}_$level $k [list sat_${device}_$level 0.030]
        }
    }

    # slew: each slope the least, the first edge the larger excursion
    stepfile step_order $k 5 10 12.5 10
    stepfile sr_outn_fall $k 5 1 12.5 2
    stepfile sr_outp_fall $k 5 10 1 2

    # slew: the falling output kicked the wrong way, then fast, then slow
    kickfile kick $k
}

# garbled: a broken number in one file of each deck
foreach {source name} {base ota_loop1_ph1.txt base ota1_cmloop_ph2.txt base ota2_step.txt} {
    set channel [open [file join $here $source $name]]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    regsub {e([-+])} [lindex $lines 40] {e\1x} line
    lset lines 40 $line
    save garbled $name $lines
}

# garbled lines: a short row, an op line without '=' and a wrong header
set channel [open [file join $here base ota_gain2.txt]]
set lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel
lset lines 12 [lrange [lindex $lines 12] 0 end-1]
save garbled_line ota_gain2.txt $lines
opfile garbled_line 1 {vocm_mid {1.651 V}}
set channel [open [file join $here base ota2_loop_lo_ph1.txt]]
set lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel
lset lines 0 [header {frequency vx vx vy vy iy iy ix ix}]
save garbled_line ota2_loop_lo_ph1.txt $lines

# non-finite values, one in each deck
set channel [open [file join $here base ota_gain1.txt]]
set lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel
lset lines 5 [lreplace [lindex $lines 5] 2 2 nan]
save nonfinite ota_gain1.txt $lines
opfile nonfinite 1 {iavdd nan}
opfile nonfinite 2 {sat_mt2_hi inf}

# no crossing: loops that stay above unity to 1 GHz, at VCM for OTA 1 and at
# VCM - 0.3 V in phase 1 for the deck of OTA 2
foreach {name start} {ota_loop1_ph1.txt 10 ota2_loop_lo_ph1.txt 100} {
    set lines [list [header {frequency vx vx vy vy ix ix iy iy}]]
    foreach f [grid $start] {
        set t [cdiv {1e4 0} [list 1 [expr {$f/1e6}]]]
        set t [cadd $t {2 0}]
        lappend lines [row [list $f {*}[cneg $t] 1 0 -1e30 0 1 0]]
    }
    save nocross $name $lines
}

# open CMFB loop: the outputs do not follow VCM, so T = H/(1 - H) stays far
# below unity, and the output common mode sits 1.2 V off VCM
foreach k {1 2} {
    foreach phase {1 2} {
        set lines [list [header {frequency vocm vocm vcmd vcmd}]]
        foreach f [grid 100] {
            lappend lines [row [list $f 1e-3 0 1 0]]
        }
        save cmopen ota${k}_cmloop_ph$phase.txt $lines
    }
    opfile cmopen $k {vocm_mid 2.85}
}

# missing net: NT is not in the netlist of OTA 1, so its tie holds it at -1 V
opfile nonet 1 {net_nt -1}

# no step: OUTP of OTA 1 does not move
stepfile nostep 1 0 10 12.5 2
