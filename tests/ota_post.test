# ---------------------------------------------------------------------------
# ota_post.test -- ota bench post script on synthetic cases
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ota]
set work  [file join $root build tests ota_post]
set post  [file join $root benches ota_post.tcl]

# files that each deck writes
set files [dict create \
    ota  {ota_gain1.txt ota_gain2.txt ota_loop1_ph1.txt ota_loop1_ph2.txt ota_loop2_ph1.txt ota_loop2_ph2.txt}]
foreach k {1 2} {
    dict set files ota$k [list ota${k}_op.txt ota${k}_loop_lo_ph1.txt ota${k}_loop_lo_ph2.txt \
        ota${k}_loop_hi_ph1.txt ota${k}_loop_hi_ph2.txt ota${k}_cmloop_ph1.txt ota${k}_cmloop_ph2.txt \
        ota${k}_step.txt]
}

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

# Runs the post script for a deck on base/ with the case's own files laid
# over it and the named files taken away. Returns a dict of code, figures and
# message.
proc run {arguments folder} {
    set errors [file join $::work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::post {*}$arguments 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "post script did not run: $output"
        }
        set code [lindex $status 2]
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create code $code figures $figures message $message]
}

proc post {deck case {drop {}}} {
    set folder [file join $::work $case]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $::cases base *]] {
        file copy $path $folder
    }
    if {$case ne "base"} {
        foreach path [glob [file join $::cases $case *]] {
            file copy -force $path $folder
        }
    }
    foreach name $drop {
        file delete [file join $folder $name]
    }
    set ::env(SIGNOFF_DIR) $folder
    return [run [list $deck] $folder]
}

proc figure {result name} {
    dict get $result figures $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Figures of a result, each rounded to a given number of decimals.
proc rounded {result names {decimals 3}} {
    set values {}
    foreach name $names {
        if {[dict exists $result figures $name]} {
            lappend values [format %.${decimals}f [figure $result $name]]
        } else {
            lappend values none
        }
    }
    return $values
}

proc failed {result} {
    list [expr {[dict get $result code] != 0}] [dict size [dict get $result figures]]
}

file mkdir $work

# ---------------------------------------------------------------------------
# base case
# ---------------------------------------------------------------------------

# base/ holds, for OTA 1 (OTA 2 adds 1 dB, 1 degree or 5 mV where it differs):
# gains of 72, 70 and 74 dB at the mid, low and high common mode with one pole
# at 2 kHz; loops of 70 and 65 degrees at VCM in phases 1 and 2; loops of 72
# and 66 degrees at VCM - 0.3 V and of 70 and 64 at VCM + 0.3 V; CMFB loops of
# 75 and 72 degrees; output common modes 1.649, 1.651 and 1.652 V against
# 1.65 V; saturation margins 201 to 253 mV and MT2 at 260 to 300 mV; and steps
# of known single-ended slopes.
set base [dict create]
foreach deck {ota ota1 ota2} {
    dict set base $deck [post $deck base]
}

test ota_post-base-1 {every deck runs clean on base/} -body {
    set result {}
    foreach deck {ota ota1 ota2} {
        lappend result [dict get $base $deck code] [dict get $base $deck message]
    }
    set result
} -result {0 {} 0 {} 0 {}}

test ota_post-base-2 {the ota deck prints its figures for both OTAs} -body {
    lsort [dict keys [dict get $base ota figures]]
} -result [lsort [concat {*}[lmap k {1 2} {
    list gain${k}_db gain${k}_cm_lo_db gain${k}_cm_mid_db gain${k}_cm_hi_db ugf${k}_mhz pm${k}_deg \
        pm${k}_ph1_deg pm${k}_ph2_deg fc${k}_ph1_mhz fc${k}_ph2_mhz
}]]]

foreach k {1 2} {
    test ota_post-base-3.$k "the ota$k deck prints its figures" -body {
        lsort [dict keys [dict get $base ota$k figures]]
    } -result [lsort [list pm${k}_cm_edges_deg pm${k}_lo_ph1_deg pm${k}_lo_ph2_deg pm${k}_hi_ph1_deg \
        pm${k}_hi_ph2_deg fc${k}_lo_ph1_mhz fc${k}_lo_ph2_mhz fc${k}_hi_ph1_mhz fc${k}_hi_ph2_mhz \
        cmpm${k}_deg cmpm${k}_ph1_deg cmpm${k}_ph2_deg cmfc${k}_ph1_mhz cmfc${k}_ph2_mhz vocm${k}_v cm${k}_err_mv \
        sr${k}_v_per_us sr${k}_outp_rise_v_per_us sr${k}_outn_fall_v_per_us sr${k}_outp_fall_v_per_us \
        sr${k}_outn_rise_v_per_us cm${k}_step_mv cm${k}_step_first_mv cm${k}_step_second_mv sat${k}_mv \
        tailsat${k}_mv sat${k}_mb1_mv sat${k}_mt1_mv sat${k}_ms1p_mv sat${k}_ms1n_mv sat${k}_mc1p_mv \
        sat${k}_mc1n_mv sat${k}_mt2_mv iavdd${k}_ua vibias${k}_v]]
}

# A single pole gives |Ad| = 1 at fp sqrt(A0^2 - 1): 2 kHz * 3981.07 = 7.9621 MHz
# at 72 dB and 2 kHz * 4466.72 = 8.9334 MHz at 73 dB.
test ota_post-base-4 {unity-gain frequency of one pole} -body {
    list [near [figure [dict get $base ota] ugf1_mhz] 7.9621 0.01] [near [figure [dict get $base ota] ugf2_mhz] 8.9334 0.01]
} -result {1 1}

test ota_post-base-5 {crossovers at 10 and 7 MHz} -body {
    lmap name {fc1_ph1_mhz fc1_ph2_mhz fc2_ph1_mhz fc2_ph2_mhz} expected {10 7 10 7} {
        near [figure [dict get $base ota] $name] $expected 0.05
    }
} -result {1 1 1 1}

foreach k {1 2} supply {75 45} {
    test ota_post-base-6.$k "common mode, supply and bias pin of OTA $k" -body {
        rounded [dict get $base ota$k] [list cm${k}_err_mv vocm${k}_v iavdd${k}_ua vibias${k}_v]
    } -result [list 2.000 1.652 $supply.000 2.170]
}

test ota_post-base-7 {saturation margins, least over the levels and each device at VCM} -body {
    list [rounded [dict get $base ota1] {sat1_mv tailsat1_mv sat1_mb1_mv sat1_mt1_mv sat1_ms1p_mv sat1_ms1n_mv
        sat1_mc1p_mv sat1_mc1n_mv sat1_mt2_mv} 1] [rounded [dict get $base ota2] {sat2_mv tailsat2_mv sat2_mt2_mv} 1]
} -result {{201.0 211.0 201.0 211.0 221.0 231.0 241.0 251.0 280.0} {206.0 216.0 285.0}}

# Each output's slope is read over the window from the 20 % to the 80 %
# crossing of OUTP - OUTN, which moves 0.5 V on each edge. The first edge
# moves OUTP up at 5 V/us and OUTN down at 10 V/us, so OUTP - OUTN rises at
# 15 V/us until OUTN stops after 25 ns at 0.375 V and then at 5 V/us. Its
# window runs from 0.1/15 = 6.667 ns to 25 + 0.025/5 = 30 ns, 23.333 ns, in
# which OUTP moves at 5 V/us throughout and OUTN moves 0.25 - 0.0667 =
# 0.1833 V, 7.857 V/us. The second edge moves OUTP down at 12.5 V/us and OUTN
# up at 2 V/us, so OUTP - OUTN falls at 14.5 V/us until OUTP stops after 20 ns
# at 0.29 V and then at 2 V/us. Its window runs from 0.1/14.5 = 6.897 ns to
# 20 + 0.11/2 = 75 ns, 68.103 ns, in which OUTP moves 0.25 - 0.0862 =
# 0.1638 V, 2.405 V/us, and OUTN moves at 2 V/us throughout.
#
# When OUTN has moved its 0.25 V on the first edge, OUTP has moved 0.125 V
# and the common mode sits (0.125 - 0.25)/2 = -62.5 mV off. On the second
# edge, after 20 ns, the common mode is (0.04 - 0.25)/2 = -105 mV off.
foreach k {1 2} {
    test ota_post-base-8.$k "slopes over the differential window and common-mode dip of OTA $k" -body {
        rounded [dict get $base ota$k] [list sr${k}_outp_rise_v_per_us sr${k}_outn_fall_v_per_us \
            sr${k}_outp_fall_v_per_us sr${k}_outn_rise_v_per_us sr${k}_v_per_us \
            cm${k}_step_first_mv cm${k}_step_second_mv cm${k}_step_mv]
    } -result {5.000 7.857 2.405 2.000 2.000 62.500 105.000 105.000}
}

# kick/ has the first edge as on the OTA. OUTN is kicked from 1.775 V up to
# 2.275 V in 5 ns, falls to 1.625 V by 20 ns and creeps at 1.25 V/us to
# 1.525 V at 100 ns, while OUTP - OUTN rises at 5 V/us from -0.25 to 0.25 V
# and OUTP follows as their sum. The window runs from 0.1/5 = 20 ns to
# 0.4/5 = 80 ns. OUTN moves 1.625 - 1.550 = 0.075 V in it, 1.25 V/us, and
# OUTP moves 0.3 - 0.075 = 0.225 V, 3.75 V/us. The second edge is that of
# base/. The common mode peaks at 5 ns, (2.050 + 2.275)/2 - 1.65 = 512.5 mV.
#
# Over a 20-80 % window of its own each output would read otherwise. OUTN
# crosses 1.725 V in its fall, 5 + 15*0.55/0.65 = 17.692 ns, and 1.575 V in its
# creep, 20 + 0.05/1.25 = 60 ns, so 0.15 V/42.308 ns = 3.545 V/us. OUTP crosses
# 1.575 V and 1.725 V in the kick at 0.105 V/ns, 105 V/us, and the least would
# be OUTN rising at 2 V/us.
foreach k {1 2} {
    test ota_post-kick-$k "a kicked falling output of OTA $k is read over the differential window" -body {
        rounded [post ota$k kick] [list sr${k}_outp_rise_v_per_us sr${k}_outn_fall_v_per_us \
            sr${k}_outp_fall_v_per_us sr${k}_outn_rise_v_per_us sr${k}_v_per_us cm${k}_step_first_mv]
    } -result {3.750 1.250 2.405 2.000 1.250 512.500}
}

# ---------------------------------------------------------------------------
# hand calculation
# ---------------------------------------------------------------------------

# hand/ has T = T0/((1 + jf/f1)(1 + jf/f2)) in phase 2 at VCM for both OTAs and
# at VCM + 0.3 V in the decks of each, with f1 = 1 kHz and f2 = sqrt(3) * 10 MHz
# = 17.3205 MHz, and T0 = sqrt(1 + 1e8) * sqrt(4/3) = 11547.005 puts |T| = 1 at
# fc = 10 MHz. There arg T = -atan(1e4) - atan(1/sqrt(3)) = -89.99427 - 30 =
# -119.99427 degrees, so the margin is 60.00573 degrees. The files carry T
# through Tv and Ti with a driver to load ratio of 0.05 + 0.02j.
set hand [dict create]
foreach deck {ota ota1 ota2} {
    dict set hand $deck [post $deck hand]
}

test ota_post-hand-1 {two-pole loop against the hand calculation} -body {
    set result {}
    foreach {deck name} {ota pm1_ph2_deg ota pm2_ph2_deg ota1 pm1_hi_ph2_deg ota2 pm2_hi_ph2_deg} {
        lappend result [dict get $hand $deck code] [near [figure [dict get $hand $deck] $name] 60.00573 0.01]
    }
    set result
} -result {0 1 0 1 0 1 0 1}

test ota_post-hand-2 {crossover of the two-pole loop} -body {
    list [near [figure [dict get $hand ota] fc1_ph2_mhz] 10 0.05] [near [figure [dict get $hand ota1] fc1_hi_ph2_mhz] 10 0.05]
} -result {1 1}

# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------

# Each row's figure just past its limit on either side, for both OTAs: gain at
# least 60 dB, margins at least 60 and 45 degrees, common-mode error at most
# 50 mV, saturation margins at least 50 mV.
foreach {case deck figure expected tolerance} {
    gain_below    ota  gain@_db          59.9 1e-3
    gain_above    ota  gain@_db          60.1 1e-3
    pm_below      ota  pm@_deg           59.9 0.05
    pm_above      ota  pm@_deg           60.1 0.05
    edges_below   ota@ pm@_cm_edges_deg  59.9 0.05
    edges_above   ota@ pm@_cm_edges_deg  60.1 0.05
    cmpm_below    ota@ cmpm@_deg         44.9 0.05
    cmpm_above    ota@ cmpm@_deg         45.1 0.05
    cmerr_below   ota@ cm@_err_mv        49.9 1e-6
    cmerr_above   ota@ cm@_err_mv        50.1 1e-6
    sat_below     ota@ sat@_mv           49.9 1e-6
    sat_above     ota@ sat@_mv           50.1 1e-6
    tailsat_below ota@ tailsat@_mv       49.9 1e-6
    tailsat_above ota@ tailsat@_mv       50.1 1e-6
} {
    foreach k {1 2} {
        set name [string map [list @ $k] $figure]
        set limit [expr {round($expected)}]
        test ota_post-limit-$case.$k "$name of [format %g $expected] reads on its side of $limit" -body {
            set value [figure [post [string map [list @ $k] $deck] $case] $name]
            list [expr {$expected < $limit ? $value < $limit : $value > $limit}] [near $value $expected $tolerance]
        } -result {1 1}
    }
}

# ---------------------------------------------------------------------------
# least and largest of several
# ---------------------------------------------------------------------------

# gain: low common mode the least in base/, then middle and high
foreach {case member} {base lo gain_mid mid gain_hi hi} {
    test ota_post-order-gain-$member "gain at the $member common mode the least" -body {
        set result [post ota $case]
        set values {}
        foreach k {1 2} {
            lappend values [expr {[figure $result gain${k}_db] == [figure $result gain${k}_cm_${member}_db]}]
        }
        set values
    } -result {1 1}
}

test ota_post-order-gain-values {gains of the middle case} -body {
    rounded [post ota gain_mid] {gain1_db gain1_cm_lo_db gain1_cm_mid_db gain1_cm_hi_db} 2
} -result {68.00 70.00 68.00 74.00}

# margin at VCM: phase 2 the least in base/, then phase 1
foreach {case member value} {base ph2 65 pm_order ph1 62} {
    test ota_post-order-pm-$member "margin in $member the least" -body {
        set result [post ota $case]
        list [near [figure $result pm1_deg] $value 0.1] \
            [expr {[figure $result pm1_deg] == [figure $result pm1_${member}_deg]}] \
            [expr {[figure $result pm2_deg] == [figure $result pm2_${member}_deg]}]
    } -result {1 1 1}
}

# margin at the edges: VCM + 0.3 V in phase 2 the least in base/, then each
# of the other three
foreach {case member value} {base hi_ph2 64 edges_lo_ph1 lo_ph1 62 edges_lo_ph2 lo_ph2 62 edges_hi_ph1 hi_ph1 62} {
    test ota_post-order-edges-$member "edge margin at $member the least" -body {
        set result {}
        foreach k {1 2} {
            set run [post ota$k $case]
            lappend result [expr {[figure $run pm${k}_cm_edges_deg] == [figure $run pm${k}_${member}_deg]}]
        }
        lappend result [near [figure [post ota1 $case] pm1_cm_edges_deg] $value 0.1]
    } -result {1 1 1}
}

# CMFB margin: phase 2 the least in base/, then phase 1
foreach {case member value} {base ph2 72 cm_order ph1 50} {
    test ota_post-order-cmpm-$member "CMFB margin in $member the least" -body {
        set result {}
        foreach k {1 2} {
            set run [post ota$k $case]
            lappend result [expr {[figure $run cmpm${k}_deg] == [figure $run cmpm${k}_${member}_deg]}]
        }
        lappend result [near [figure [post ota1 $case] cmpm1_deg] $value 0.1]
    } -result {1 1 1}
}

# common-mode error: VCM + 0.3 V the largest in base/, then VCM - 0.3 V and VCM
foreach {case vocm error} {base 1.652 2.000 cmerr_lo 1.645 5.000 cmerr_mid 1.645 5.400} {
    test ota_post-order-cm-$case "common-mode error, largest at the level of $case" -body {
        set result {}
        foreach k {1 2} {
            lappend result [rounded [post ota$k $case] [list vocm${k}_v cm${k}_err_mv]]
        }
        set result
    } -result [list [list $vocm $error] [list $vocm $error]]
}

# saturation: each device at each level the least in turn. MT1 counts in both
# figures, MT2 in the tail figure only.
foreach device {mb1 mt1 ms1p ms1n mc1p mc1n mt2} {
    foreach level {lo mid hi} {
        set expected [expr {$device eq "mt2" ? {201.0 30.0 206.0 30.0} :
            $device eq "mt1" ? {30.0 30.0 30.0 30.0} : {30.0 211.0 30.0 216.0}}]
        test ota_post-order-sat-$device-$level "saturation margin of $device at $level the least" -body {
            concat [rounded [post ota1 sat_${device}_$level] {sat1_mv tailsat1_mv} 1] \
                [rounded [post ota2 sat_${device}_$level] {sat2_mv tailsat2_mv} 1]
        } -result $expected
    }
}

# Slopes: OUTN rising the least in base/, then each of the others. With both
# outputs linear through a window the slower one reads its own slope. In
# step_order the second edge moves OUTP down at 12.5 V/us and OUTN up at
# 10 V/us, both through the window of 4.444 to 17.778 ns, and OUTP rising at
# 5 V/us is the least. In sr_outn_fall OUTN falls at 1 V/us, OUTP - OUTN rises
# at 6 V/us for 50 ns and then at 1 V/us, and the window of 16.667 to 150 ns
# gives OUTP (0.25 - 0.0833)/133.333 ns = 1.25 V/us. In sr_outp_fall OUTP
# falls at 1 V/us, OUTP - OUTN falls at 3 V/us for 125 ns and then at 1 V/us,
# and the window of 33.333 to 150 ns gives OUTN (0.25 - 0.0667)/116.667 ns =
# 1.571 V/us.
foreach {case member value slopes} {
    base         outn_rise 2 {5.000 7.857 2.405 2.000}
    step_order   outp_rise 5 {5.000 7.857 12.500 10.000}
    sr_outn_fall outn_fall 1 {1.250 1.000 2.405 2.000}
    sr_outp_fall outp_fall 1 {5.000 7.857 1.000 1.571}
} {
    test ota_post-order-sr-$member "slope of $member the least" -body {
        set result {}
        foreach k {1 2} {
            set run [post ota$k $case]
            lappend result [expr {[figure $run sr${k}_v_per_us] == [figure $run sr${k}_${member}_v_per_us]}] \
                [near [figure $run sr${k}_v_per_us] $value 1e-6] \
                [rounded $run [list sr${k}_outp_rise_v_per_us sr${k}_outn_fall_v_per_us \
                    sr${k}_outp_fall_v_per_us sr${k}_outn_rise_v_per_us]]
        }
        set result
    } -result [list 1 1 $slopes 1 1 $slopes]
}

# common-mode excursion: the second edge the larger in base/, then the first
# (OUTN rising at 10 V/us leaves (0.2 - 0.25)/2 = -25 mV at the second edge)
test ota_post-order-step {common-mode excursion, the first edge the larger} -body {
    rounded [post ota1 step_order] {cm1_step_first_mv cm1_step_second_mv cm1_step_mv}
} -result {62.500 25.000 62.500}

# ---------------------------------------------------------------------------
# refusals
# ---------------------------------------------------------------------------

foreach deck {ota ota1 ota2} {
    foreach name [dict get $files $deck] {
        test ota_post-fail-missing-$deck-$name "$deck fails with no figures without $name" -body {
            set result [post $deck base [list $name]]
            concat [failed $result] [string match *$name*missing* [dict get $result message]]
        } -result {1 0 1}
    }
}

foreach {deck name} {ota ota_loop1_ph1.txt ota1 ota1_cmloop_ph2.txt ota2 ota2_step.txt} {
    test ota_post-fail-garbled-$deck "$deck fails with no figures on a garbled number" -body {
        set result [post $deck garbled]
        concat [failed $result] [string match "*$name*not a finite number*" [dict get $result message]]
    } -result {1 0 1}
}

foreach {deck pattern} {
    ota  {*ota_gain2.txt line 13: 7 numbers expected*}
    ota1 {*ota1_op.txt: unreadable line 'vocm_mid = 1.651 V'*}
    ota2 {*ota2_loop_lo_ph1.txt: the header should read*}
} {
    test ota_post-fail-line-$deck "$deck fails with no figures on a garbled line" -body {
        set result [post $deck garbled_line]
        concat [failed $result] [string match $pattern [dict get $result message]]
    } -result {1 0 1}
}

foreach {deck pattern} {ota {*ota_gain1.txt*nan*not a finite*} ota1 {*iavdd*nan*} ota2 {*sat_mt2_hi*inf*}} {
    test ota_post-fail-nonfinite-$deck "$deck fails with no figures on a non-finite value" -body {
        set result [post $deck nonfinite]
        concat [failed $result] [string match $pattern [dict get $result message]]
    } -result {1 0 1}
}

test ota_post-fail-usage {no deck, an unknown deck or no SIGNOFF_DIR fails} -body {
    set ::env(SIGNOFF_DIR) [file join $work base]
    set result [list [failed [run {} .]] [failed [run ota3 .]]]
    unset ::env(SIGNOFF_DIR)
    lappend result [failed [run ota .]]
} -result {{1 0} {1 0} {1 0}}

# ---------------------------------------------------------------------------
# figures that the data can't give
# ---------------------------------------------------------------------------

test ota_post-open-1 {a loop that never crosses unity leaves out its margin only} -body {
    set result [post ota nocross]
    set figures [dict get $result figures]
    list [dict get $result code] [dict exists $figures pm1_deg] [dict exists $figures fc1_ph1_mhz] \
        [dict exists $figures gain1_db] [dict exists $figures pm2_deg] \
        [string match {*not measured (pm1_deg*never crosses unity*} [dict get $result message]]
} -result {0 0 0 1 1 1}

test ota_post-open-2 {an edge loop that never crosses unity leaves out the edge margins only} -body {
    set result [post ota2 nocross]
    set figures [dict get $result figures]
    list [dict get $result code] [dict exists $figures pm2_cm_edges_deg] [dict exists $figures pm2_hi_ph2_deg] \
        [dict exists $figures cmpm2_deg] [dict exists $figures sat2_mv] \
        [string match {*not measured (pm2_cm_edges_deg*ota2_loop_lo_ph1.txt*never crosses unity*} [dict get $result message]]
} -result {0 0 0 1 1 1}

foreach k {1 2} {
    test ota_post-open-3.$k "an open CMFB loop of OTA $k leaves out its margin and reports the common mode" -body {
        set result [post ota$k cmopen]
        set figures [dict get $result figures]
        list [dict get $result code] [dict exists $figures cmpm${k}_deg] [figure $result cm${k}_err_mv] \
            [figure $result vocm${k}_v] [dict exists $figures pm${k}_cm_edges_deg] \
            [string match "*not measured (cmpm${k}_deg*above unity*" [dict get $result message]]
    } -result {0 0 1200 2.85 1 1}
}

test ota_post-open-5 {a replicated net missing from the netlist leaves out the saturation figures only} -body {
    set result [post ota1 nonet]
    set figures [dict get $result figures]
    list [dict get $result code] [dict exists $figures sat1_mv] [dict exists $figures tailsat1_mv] \
        [dict exists $figures sat1_mb1_mv] [dict exists $figures cm1_err_mv] [dict exists $figures sr1_v_per_us] \
        [string match {*not measured (sat1_mv*the net NT is not in the netlist*} [dict get $result message]]
} -result {0 0 0 0 1 1 1}

test ota_post-open-4 {an output that does not move leaves out the slew figures only} -body {
    set result [post ota1 nostep]
    set figures [dict get $result figures]
    list [dict get $result code] [dict exists $figures sr1_v_per_us] [dict exists $figures cm1_step_mv] \
        [dict exists $figures sat1_mv] [dict exists $figures cm1_err_mv] \
        [string match {*not measured (sr1_v_per_us*outp moves by 0 V*} [dict get $result message]]
} -result {0 0 0 1 1 1}

file delete -force $work
cleanupTests
