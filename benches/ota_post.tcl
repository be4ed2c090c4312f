#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# ota_post.tcl -- figures of the ota bench from its raw files
# ---------------------------------------------------------------------------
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

proc fail {message} {
    puts stderr "ota_post: $message"
    exit 1
}

# A figure that the data can't give, such as the margin of a loop that never
# crosses unity. Its group is left out and the others are still printed, so
# signoff fails that row for want of a value and still judges the rest.
proc unmeasured {message} {
    return -code error -errorcode {OTA UNMEASURED} $message
}

proc finite {word} {
    if {![string is double -strict $word]} {
        return 0
    }
    return [expr {$word == $word && abs($word) < 1e300}]
}

# A wrdata table: a header of names, then rows of numbers. A complex vector
# takes two columns under one name. Returns the rows.
proc table {name names} {
    set path [file join $::folder $name]
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set header [lindex $lines 0]
    if {[catch {list {*}$header} words] || $words ne $names} {
        fail "$path: the header should read '$names', not '[string trim $header]'"
    }
    set columns [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $columns} {
            fail "$path line $number: $columns numbers expected: '$line'"
        }
        foreach word $line {
            if {![finite $word]} {
                fail "$path line $number: '$word' is not a finite number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail "$path holds fewer than two rows"
    }
    return $rows
}

# The 'name = value' lines that ngspice's print wrote.
proc scalars {name required} {
    set path [file join $::folder $name]
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set values [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            close $channel
            fail "$path: unreadable line '$line'"
        }
        if {![finite $value]} {
            close $channel
            fail "$path: $key = '$value' is not a finite number"
        }
        dict set values $key $value
    }
    close $channel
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
    foreach row [table $name {frequency vx vx vy vy ix ix iy iy}] {
        lassign $row frequency xr xi yr yi ixr ixi iyr iyi
        set tv [cneg [cdiv [list $xr $xi] [list $yr $yi]]]
        set ti [cneg [cdiv [list $ixr $ixi] [list $iyr $iyi]]]
        set top [cadd [cmul $tv $ti] {-1 0}]
        set bottom [cadd [cadd $tv $ti] {2 0}]
        lappend points [list $frequency [cdiv $top $bottom]]
    }
    return [margin $name $points]
}

# The CMFB loop from the closed-loop response H = VOCM/VCM, T = H/(1 - H).
proc cmloop {name} {
    set points {}
    foreach row [table $name {frequency vocm vocm vcmd vcmd}] {
        lassign $row frequency or oi cr ci
        set closed [cdiv [list $or $oi] [list $cr $ci]]
        lappend points [list $frequency [cdiv $closed [cadd {1 0} [cneg $closed]]]]
    }
    return [margin $name $points]
}

# ---------------------------------------------------------------------------
# gain and unity-gain frequency
# ---------------------------------------------------------------------------

proc gains {name} {
    set rows [table $name {frequency ad_mid ad_mid ad_lo ad_lo ad_hi ad_hi}]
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

proc unity {name} {
    set previous {}
    foreach row [table $name {frequency ad_mid ad_mid ad_lo ad_lo ad_hi ad_hi}] {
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

# The deck steps the input at 100 ns and back at 1.1 us and stops at 2 us.
set steps {100e-9 1.1e-6 2e-6}

proc level {rows from to} {
    set sum 0.0
    set count 0
    foreach row $rows {
        lassign $row time value
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        unmeasured "ota_step.txt has no samples between $from and $to s"
    }
    return [expr {$sum/$count}]
}

# Time at which the waveform first reaches target after a given time,
# interpolated between samples.
proc crossing {rows after target rising} {
    set previous {}
    foreach row $rows {
        lassign $row time value
        if {$time > $after} {
            if {($rising && $value >= $target) || (!$rising && $value <= $target)} {
                if {$previous eq ""} {
                    return $time
                }
                lassign $previous timeold valueold
                return [expr {$timeold + ($target - $valueold)/($value - $valueold)*($time - $timeold)}]
            }
            set previous [list $time $value]
        }
    }
    unmeasured "ota_step.txt never reaches [format %.4g $target] V after $after s"
}

# Slope of the differential output from 20 % to 80 % of each transition, in
# V/us.
proc slews {} {
    set rows [table ota_step.txt {time vod vocm}]
    lassign $::steps first second end
    set levels [list [level $rows [expr {$first - 20e-9}] $first] \
                     [level $rows [expr {$second - 50e-9}] $second] \
                     [level $rows [expr {$end - 50e-9}] $end]]
    set result {}
    foreach start [list $first $second] from [lrange $levels 0 1] to [lrange $levels 1 2] {
        set span [expr {$to - $from}]
        if {abs($span) < 0.25} {
            unmeasured "ota_step.txt: a transition of [format %.3g $span] V is too small to slew"
        }
        set rising [expr {$span > 0}]
        set low [crossing $rows $start [expr {$from + 0.2*$span}] $rising]
        set high [crossing $rows $low [expr {$from + 0.8*$span}] $rising]
        if {$high <= $low} {
            unmeasured "ota_step.txt: no time between the 20 % and 80 % points"
        }
        lappend result [expr {0.6*abs($span)/($high - $low)*1e-6}]
    }
    return $result
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

set op [scalars ota_op.txt {vcm_v vocm_gmid vocm_glo vocm_ghi vocm_ph1 vocm_ph2 iavdd vibias}]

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

set figures {}

# gain and unity-gain frequency
if {[attempt {gain1_db gain1_cm_lo_db gain1_cm_mid_db gain1_cm_hi_db} {
    lassign [gains ota_gain.txt] gain_mid gain_lo gain_hi
}]} {
    lappend figures \
        gain1_db        [expr {min($gain_lo, $gain_mid, $gain_hi)}] \
        gain1_cm_lo_db  $gain_lo \
        gain1_cm_mid_db $gain_mid \
        gain1_cm_hi_db  $gain_hi
}
if {[attempt ugf1_mhz {set ugf [unity ota_gain.txt]}]} {
    lappend figures ugf1_mhz [expr {$ugf*1e-6}]
}

# differential and CMFB loops, both phases
foreach {margin crossover measure stem} {
    pm1   fc1   middlebrook ota_loop
    cmpm1 cmfc1 cmloop      ota_cmloop
} {
    set names [list ${margin}_deg ${margin}_ph1_deg ${margin}_ph2_deg ${crossover}_ph1_mhz ${crossover}_ph2_mhz]
    if {[attempt $names {
        lassign [$measure ${stem}_ph1.txt] phase1 frequency1
        lassign [$measure ${stem}_ph2.txt] phase2 frequency2
    }]} {
        foreach name $names value [list [expr {min($phase1, $phase2)}] $phase1 $phase2 \
                                        [expr {$frequency1*1e-6}] [expr {$frequency2*1e-6}]] {
            lappend figures $name $value
        }
    }
}

# output common mode, largest error over the rigs
set error -1
foreach key {vocm_gmid vocm_glo vocm_ghi vocm_ph1 vocm_ph2} {
    set offset [expr {abs([dict get $op $key] - [dict get $op vcm_v])}]
    if {$offset > $error} {
        set error $offset
        set vocm [dict get $op $key]
    }
}
lappend figures vocm1_v $vocm cm1_err_mv [expr {$error*1e3}]

# slew
if {[attempt {sr1_v_per_us sr1_first_v_per_us sr1_second_v_per_us} {
    lassign [slews] slew_first slew_second
}]} {
    lappend figures \
        sr1_v_per_us        [expr {min($slew_first, $slew_second)}] \
        sr1_first_v_per_us  $slew_first \
        sr1_second_v_per_us $slew_second
}

# supply and bias pin
lappend figures \
    iavdd1_ua [expr {[dict get $op iavdd]*1e6}] \
    vibias1_v [dict get $op vibias]

foreach {name value} $figures {
    if {![finite $value]} {
        fail "$name came out as '$value'"
    }
}
foreach {name value} $figures {
    puts [format "%-20s = %.6g" $name $value]
}
