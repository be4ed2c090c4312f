#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# ota_post.tcl -- figures of the ota, ota1 and ota2 benches
# ---------------------------------------------------------------------------
#
# Run as `tclsh benches/ota_post.tcl DECK` with SIGNOFF_DIR set to the run's
# folder. DECK is ota (gain and loop margins of both OTAs at VCM) or otaK for
# OTA K (margins at the edges of the summing-node range, CMFB, common mode,
# slew, saturation, supply).
#
# Loop gain convention. T is the return ratio, positive at low frequency for
# negative feedback, and the loop closes as 1/(1 + T). Its phase is unwrapped
# from the first point of the sweep, where it must lie within 90 degrees of 0.
# The phase margin is 180 + arg T at |T| = 1. For example, T = T0/((1 + jf/f1)
# (1 + jf/f2)) with T0 = 11547.005, f1 = 1 kHz and f2 = 17.3205 MHz crosses
# unity at 10 MHz with arg T = -119.994 degrees and reads 60.006 degrees.

# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] tables.tcl]

# A figure that the data can't give, such as the margin of a loop that never
# crosses unity. Its group is left out and the others are still printed, so
# signoff fails that row for want of a value and still judges the rest.
proc unmeasured {message} {
    return -code error -errorcode {OTA UNMEASURED} $message
}

# The 'name = value' lines that ngspice's print wrote.
proc scalars {name required} {
    set path [file join $::folder $name]
    set values [dict create]
    foreach line [lines $path] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            fail "$path: unreadable line '$line'"
        }
        if {![finite $value]} {
            fail "$path: $key = '$value' is not a finite number"
        }
        dict set values $key $value
    }
    foreach key $required {
        if {![dict exists $values $key]} {
            fail "$path has no value for $key"
        }
    }
    return $values
}

# ---------------------------------------------------------------------------
# complex arithmetic
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] complex.tcl]

# ---------------------------------------------------------------------------
# loop figures
# ---------------------------------------------------------------------------

# Phase margin and crossover of a list of {frequency {re im}}. Every crossing
# of |T| = 1 counts and the smallest margin is returned as {margin frequency}.
proc margin {what points} {
    lassign [lindex $points 0] frequency value
    if {[cabs $value] <= 1 || abs([cdeg $value]) >= 90} {
        unmeasured "$what: the loop gain does not start as a positive return ratio above unity"
    }
    set previous {}
    set found {}
    foreach point $points {
        lassign $point frequency value
        set size [cabs $value]
        if {$size == 0} {
            unmeasured "$what: the loop gain is zero at $frequency Hz"
        }
        set x [expr {log10($frequency)}]
        set y [expr {log10($size)}]
        set phase [cdeg $value]
        if {$previous ne ""} {
            lassign $previous xold yold phaseold
            set phase [expr {$phase - 360*round(($phase - $phaseold)/360.0)}]
            if {($yold >= 0) != ($y >= 0)} {
                set share [expr {$yold/($yold - $y)}]
                set crossing [expr {$xold + $share*($x - $xold)}]
                set angle [expr {$phaseold + $share*($phase - $phaseold)}]
                lappend found [list [expr {180 + $angle}] [expr {pow(10, $crossing)}]]
            }
        }
        set previous [list $x $y $phase]
    }
    if {$found eq ""} {
        unmeasured "$what: the loop gain never crosses unity"
    }
    foreach crossing $found {
        set angle [expr {[lindex $crossing 0] - 180}]
        if {$angle >= 90 || $angle <= -360} {
            unmeasured "$what: arg T is [format %.1f $angle] degrees at a crossover, too far from 0 to read a margin"
        }
    }
    return [lindex [lsort -real -index 0 $found] 0]
}

# Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2).
proc middlebrook {name} {
    set points {}
    foreach row [table $name {frequency vx vx vy vy ix ix iy iy} 2] {
        lassign $row frequency xr xi yr yi ixr ixi iyr iyi
        if {[catch {
            set tv [cneg [cdiv [list $xr $xi] [list $yr $yi]]]
            set ti [cneg [cdiv [list $ixr $ixi] [list $iyr $iyi]]]
            set top [cadd [cmul $tv $ti] {-1 0}]
            set bottom [cadd [cadd $tv $ti] {2 0}]
            set loop [cdiv $top $bottom]
        }]} {
            unmeasured "$name: the loop gain can't be formed at $frequency Hz"
        }
        lappend points [list $frequency $loop]
    }
    return [margin $name $points]
}

# The CMFB loop from the closed-loop response H = VOCM/VCM, T = H/(1 - H).
proc cmloop {name} {
    set points {}
    foreach row [table $name {frequency vocm vocm vcmd vcmd} 2] {
        lassign $row frequency or oi cr ci
        if {[catch {
            set closed [cdiv [list $or $oi] [list $cr $ci]]
            set loop [cdiv $closed [cadd {1 0} [cneg $closed]]]
        }]} {
            unmeasured "$name: the loop gain can't be formed at $frequency Hz"
        }
        lappend points [list $frequency $loop]
    }
    return [margin $name $points]
}

# ---------------------------------------------------------------------------
# gain and unity-gain frequency
# ---------------------------------------------------------------------------

# DC gains in dB at the mid, low and high input common mode.
proc gains {name} {
    set rows [table $name {frequency ad_mid ad_mid ad_lo ad_lo ad_hi ad_hi} 2]
    set result {}
    foreach column {1 3 5} {
        set first [cabs [lrange [lindex $rows 0] $column $column+1]]
        set second [cabs [lrange [lindex $rows 1] $column $column+1]]
        if {$first == 0 || $second == 0} {
            unmeasured "$name: zero gain at the start of the sweep"
        }
        if {abs(20*log10($first/$second)) > 0.1} {
            unmeasured "$name: the sweep does not start below the dominant pole"
        }
        lappend result [expr {20*log10($first)}]
    }
    return $result
}

# Unity-gain frequency at the mid common mode.
proc unity {name} {
    set previous {}
    foreach row [table $name {frequency ad_mid ad_mid ad_lo ad_lo ad_hi ad_hi} 2] {
        set size [cabs [lrange $row 1 2]]
        if {$size == 0} {
            unmeasured "$name: zero gain at [lindex $row 0] Hz"
        }
        set x [expr {log10([lindex $row 0])}]
        set y [expr {log10($size)}]
        if {$previous ne "" && [lindex $previous 1] >= 0 && $y < 0} {
            lassign $previous xold yold
            return [expr {pow(10, $xold + $yold/($yold - $y)*($x - $xold))}]
        }
        set previous [list $x $y]
    }
    unmeasured "$name: the open-loop gain never falls below unity"
}

# ---------------------------------------------------------------------------
# slew
# ---------------------------------------------------------------------------

# Levels are averaged over this window before each edge and before the end.
set window 20e-9

proc level {name rows column from to} {
    set sum 0.0
    set count 0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + [lindex $row $column]}]
            incr count
        }
    }
    if {$count == 0} {
        unmeasured "$name has no samples between $from and $to s"
    }
    return [expr {$sum/$count}]
}

# Time at which a column first reaches target after a given time,
# interpolated from the sample before.
proc crossing {name rows column after target rising} {
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$time > $after && (($rising && $value >= $target) || (!$rising && $value <= $target))} {
            if {$previous eq ""} {
                return $time
            }
            lassign $previous timeold valueold
            return [expr {$timeold + ($target - $valueold)/($value - $valueold)*($time - $timeold)}]
        }
        set previous [list $time $value]
    }
    unmeasured "$name never reaches [format %.4g $target] V after $after s"
}

# Value of a column at a time, interpolated between the samples around it.
proc sample {rows column time} {
    set previous {}
    foreach row $rows {
        set now [lindex $row 0]
        set value [lindex $row $column]
        if {$now >= $time} {
            if {$previous eq "" || $now == $time} {
                return $value
            }
            lassign $previous timeold valueold
            return [expr {$valueold + ($value - $valueold)*($time - $timeold)/($now - $timeold)}]
        }
        set previous [list $now $value]
    }
    return $value
}

# Slopes of both outputs in V/us, as a dict {outp_rise outn_fall outp_fall
# outn_rise}, and the largest excursion of the output common mode from its
# level before each edge in V, as {first second}. The first edge drives OUTP
# up and OUTN down. On each edge both outputs are read over one window, from
# the 20 % to the 80 % crossing of OUTP - OUTN, as change over time. A window
# of each output's own caught either the fast fall after the kick through Cs
# and Cf or the slow common-mode recovery after it, while the differential
# output crosses both points on one steady ramp.
proc slews {name times} {
    set rows {}
    foreach row [table $name {time outp outn} 2] {
        lassign $row time outp outn
        lappend rows [list $time $outp $outn [expr {($outp + $outn)/2}] [expr {$outp - $outn}]]
    }
    lassign $times first second end
    if {!($first < $second && $second < $end)} {
        fail "$name: step times $first, $second and $end s are out of order"
    }
    set marks [list $first $second $end]

    # levels before each edge and before the end
    foreach column {1 2 4} output {outp outn differential} {
        set levels($output) {}
        foreach mark $marks {
            lappend levels($output) [level $name $rows $column [expr {$mark - $::window}] $mark]
        }
    }

    # window of the differential output, then both outputs across it
    set slopes [dict create]
    foreach start [lrange $marks 0 1] index {0 1} rising {1 0} {
        foreach output {outp outn} sense [list $rising [expr {!$rising}]] {
            set span [expr {[lindex $levels($output) $index+1] - [lindex $levels($output) $index]}]
            if {abs($span) < 0.05 || ($span > 0) != $sense} {
                unmeasured "$name: $output moves by [format %.3g $span] V where it should [expr {$sense ? "rise" : "fall"}]"
            }
        }
        set from [lindex $levels(differential) $index]
        set span [expr {[lindex $levels(differential) $index+1] - $from}]
        set low [crossing $name $rows 4 $start [expr {$from + 0.2*$span}] $rising]
        set high [crossing $name $rows 4 $low [expr {$from + 0.8*$span}] $rising]
        if {$high <= $low} {
            unmeasured "$name: no time between the 20 % and 80 % points of the differential output"
        }
        foreach output {outp outn} column {1 2} sense [list $rising [expr {!$rising}]] {
            set change [expr {[sample $rows $column $high] - [sample $rows $column $low]}]
            dict set slopes ${output}_[expr {$sense ? "rise" : "fall"}] [expr {abs($change)/($high - $low)*1e-6}]
        }
    }

    # common-mode excursion
    set excursions {}
    foreach start [lrange $marks 0 1] stop [lrange $marks 1 2] {
        set base [level $name $rows 3 [expr {$start - $::window}] $start]
        set largest 0.0
        foreach row $rows {
            set time [lindex $row 0]
            if {$time > $start && $time <= $stop} {
                set largest [expr {max($largest, abs([lindex $row 3] - $base))}]
            }
        }
        lappend excursions $largest
    }
    return [list $slopes $excursions]
}

# ---------------------------------------------------------------------------
# figures of the ota deck
# ---------------------------------------------------------------------------

# Runs one group of measurements. Returns 0 and names the group on stderr when
# the data can't give it; any other error stops the script.
proc attempt {names script} {
    if {[catch {uplevel #0 $script} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {OTA UNMEASURED}} {
            return -options $options $message
        }
        puts stderr "ota_post: not measured ([join $names {, }]): $message"
        return 0
    }
    return 1
}

proc record {args} {
    foreach {name value} $args {
        lappend ::figures $name $value
    }
}

# Margin and crossover of a loop in both integrator phases, read by MEASURE
# from STEM_ph1.txt and STEM_ph2.txt. MARGIN_deg is the smaller margin.
proc phases {measure stem margin crossover} {
    set names [list ${margin}_deg ${margin}_ph1_deg ${margin}_ph2_deg ${crossover}_ph1_mhz ${crossover}_ph2_mhz]
    set script "set ::loops \[list \[$measure ${stem}_ph1.txt\] \[$measure ${stem}_ph2.txt\]\]"
    if {[attempt $names $script]} {
        lassign $::loops first second
        lassign $first phase1 frequency1
        lassign $second phase2 frequency2
        record \
            ${margin}_deg        [expr {min($phase1, $phase2)}] \
            ${margin}_ph1_deg    $phase1 \
            ${margin}_ph2_deg    $phase2 \
            ${crossover}_ph1_mhz [expr {$frequency1*1e-6}] \
            ${crossover}_ph2_mhz [expr {$frequency2*1e-6}]
    }
}

proc otafigures {k} {
    set ::k $k

    # gain and unity-gain frequency
    if {[attempt [list gain${k}_db gain${k}_cm_lo_db gain${k}_cm_mid_db gain${k}_cm_hi_db] {
        lassign [gains ota_gain$k.txt] gain_mid gain_lo gain_hi
    }]} {
        record \
            gain${k}_db        [expr {min($::gain_lo, $::gain_mid, $::gain_hi)}] \
            gain${k}_cm_lo_db  $::gain_lo \
            gain${k}_cm_mid_db $::gain_mid \
            gain${k}_cm_hi_db  $::gain_hi
    }
    if {[attempt ugf${k}_mhz {set ugf [unity ota_gain$k.txt]}]} {
        record ugf${k}_mhz [expr {$::ugf*1e-6}]
    }

    # loop margin at VCM, both phases
    phases middlebrook ota_loop$k pm$k fc$k
}

# ---------------------------------------------------------------------------
# figures of the otaK decks
# ---------------------------------------------------------------------------

set levels   {lo mid hi}
set bottoms  {mb1 mt1 ms1p ms1n mc1p mc1n}
set tails    {mt1 mt2}
set replicas {mb1 mt1 ms1p ms1n mc1p mc1n mt2}
set drains   {nb nt nsp nsn ncp ncn tail}

proc replicafigures {k} {
    set ::k $k
    set stem ota$k
    set required {vcm_v iavdd vibias step_up_s step_down_s step_end_s}
    foreach net $::drains {
        lappend required net_$net
    }
    foreach level $::levels {
        lappend required vocm_$level
        foreach device $::replicas {
            lappend required sat_${device}_$level
        }
    }
    set ::op [scalars ${stem}_op.txt $required]

    # loop margin at the edges of the summing-node range
    set names [list pm${k}_cm_edges_deg]
    foreach level {lo hi} {
        foreach phase {1 2} {
            lappend names pm${k}_${level}_ph${phase}_deg fc${k}_${level}_ph${phase}_mhz
        }
    }
    if {[attempt $names {
        set edges {}
        foreach level {lo hi} {
            foreach phase {1 2} {
                lappend edges [middlebrook ota${k}_loop_${level}_ph$phase.txt]
            }
        }
    }]} {
        set least {}
        foreach pair $::edges {
            lappend least [lindex $pair 0]
        }
        record pm${k}_cm_edges_deg [tcl::mathfunc::min {*}$least]
        foreach name [lrange $names 1 end] value [concat {*}$::edges] {
            if {[string match *_mhz $name]} {
                set value [expr {$value*1e-6}]
            }
            record $name $value
        }
    }

    # CMFB loop, both phases
    phases cmloop ota${k}_cmloop cmpm$k cmfc$k

    # output common mode, largest error over the summing-node levels
    set error -1
    foreach level $::levels {
        set vocm [dict get $::op vocm_$level]
        set offset [expr {abs($vocm - [dict get $::op vcm_v])}]
        if {$offset > $error} {
            set error $offset
            set worst $vocm
        }
    }
    record vocm${k}_v $worst cm${k}_err_mv [expr {$error*1e3}]

    # slew and common-mode excursion
    set names [list sr${k}_v_per_us sr${k}_outp_rise_v_per_us sr${k}_outn_fall_v_per_us \
                    sr${k}_outp_fall_v_per_us sr${k}_outn_rise_v_per_us \
                    cm${k}_step_mv cm${k}_step_first_mv cm${k}_step_second_mv]
    if {[attempt $names {
        set times [list [dict get $op step_up_s] [dict get $op step_down_s] [dict get $op step_end_s]]
        lassign [slews ota${k}_step.txt $times] slopes excursions
    }]} {
        set order {outp_rise outn_fall outp_fall outn_rise}
        set values {}
        foreach key $order {
            lappend values [dict get $::slopes $key]
        }
        record sr${k}_v_per_us [tcl::mathfunc::min {*}$values]
        foreach key $order value $values {
            record sr${k}_${key}_v_per_us $value
        }
        lassign $::excursions first second
        record \
            cm${k}_step_mv        [expr {max($first, $second)*1e3}] \
            cm${k}_step_first_mv  [expr {$first*1e3}] \
            cm${k}_step_second_mv [expr {$second*1e3}]
    }

    # saturation margins, least over the summing-node levels
    set names [list sat${k}_mv tailsat${k}_mv]
    foreach device $::replicas {
        lappend names sat${k}_${device}_mv
    }
    if {[attempt $names {
        foreach key [lsort [dict keys $op net_*]] {
            if {[dict get $op $key] < -0.5} {
                unmeasured "the net [string toupper [string range $key 4 end]] is not in the netlist, its replica copy reads [dict get $op $key] V"
            }
        }
    }]} {
        foreach {figure devices} [list sat${k}_mv $::bottoms tailsat${k}_mv $::tails] {
            set values {}
            foreach device $devices {
                foreach level $::levels {
                    lappend values [dict get $::op sat_${device}_$level]
                }
            }
            record $figure [expr {[tcl::mathfunc::min {*}$values]*1e3}]
        }
        foreach device $::replicas {
            record sat${k}_${device}_mv [expr {[dict get $::op sat_${device}_mid]*1e3}]
        }
    }

    # supply and bias pin
    record \
        iavdd${k}_ua [expr {[dict get $::op iavdd]*1e6}] \
        vibias${k}_v [dict get $::op vibias]
}

# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

if {[llength $argv] != 1} {
    fail "usage: tclsh ota_post.tcl DECK (ota, ota1 or ota2)"
}
set deck [lindex $argv 0]
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

set figures {}
if {$deck eq "ota"} {
    otafigures 1
    otafigures 2
} elseif {[regexp {^ota([12])$} $deck -> k]} {
    replicafigures $k
} else {
    fail "unknown deck '$deck': ota, ota1 or ota2"
}

foreach {name value} $figures {
    if {![finite $value]} {
        fail "$name came out as '$value'"
    }
}
foreach {name value} $figures {
    puts [format "%-26s = %.6g" $name $value]
}
