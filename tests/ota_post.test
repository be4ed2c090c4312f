# ---------------------------------------------------------------------------
# ota_post.test -- ota bench post script on synthetic cases
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ota]
set work  [file join $root build tests ota_post]
set post  [file join $root benches ota_post.tcl]

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

# Runs the post script on base/ with the case's own files laid over it and the
# named files taken away. Returns a dict of code, figures and message.
proc post {case {drop {}}} {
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
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::post 2> $errors} output options]} {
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

proc figure {result name} {
    dict get $result figures $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# base case
# ---------------------------------------------------------------------------

# base/ holds gains of 72, 70 and 74 dB at the mid, low and high common mode
# with one pole at 2 kHz, loops of 70 and 65 degrees in phases 1 and 2, CMFB
# loops of 75 and 72 degrees, steps at 10 and 8 V/us and the output common
# modes of generate.tcl.
set base [post base]

test ota_post-base-1 {base case runs clean} -body {
    list [dict get $base code] [dict get $base message]
} -result {0 {}}

test ota_post-base-2 {every figure is printed} -body {
    lsort [dict keys [dict get $base figures]]
} -result [lsort {gain1_db gain1_cm_lo_db gain1_cm_mid_db gain1_cm_hi_db ugf1_mhz pm1_deg pm1_ph1_deg
    pm1_ph2_deg fc1_ph1_mhz fc1_ph2_mhz cmpm1_deg cmpm1_ph1_deg cmpm1_ph2_deg cmfc1_ph1_mhz cmfc1_ph2_mhz
    vocm1_v cm1_err_mv sr1_v_per_us sr1_first_v_per_us sr1_second_v_per_us iavdd1_ua vibias1_v}]

# A single pole gives |Ad| = 1 at fp sqrt(A0^2 - 1) = 2 kHz * 3981.07 = 7.9621 MHz.
test ota_post-base-3 {unity-gain frequency of one pole} -body {
    near [figure $base ugf1_mhz] 7.9621 0.01
} -result 1

test ota_post-base-4 {slew is the slower ramp} -body {
    list [near [figure $base sr1_first_v_per_us] 10 0.01] [near [figure $base sr1_second_v_per_us] 8 0.01] \
        [near [figure $base sr1_v_per_us] 8 0.01]
} -result {1 1 1}

test ota_post-base-5 {common mode, supply and bias pin} -body {
    list [near [figure $base cm1_err_mv] 2 1e-6] [near [figure $base vocm1_v] 1.652 1e-6] \
        [near [figure $base iavdd1_ua] 75 1e-6] [near [figure $base vibias1_v] 2.17 1e-6]
} -result {1 1 1 1}

test ota_post-base-6 {crossover of phase 1 at 10 MHz} -body {
    near [figure $base fc1_ph1_mhz] 10 0.01
} -result 1

# ---------------------------------------------------------------------------
# hand calculation
# ---------------------------------------------------------------------------

# hand/ has T = T0/((1 + jf/f1)(1 + jf/f2)) in phase 2 with f1 = 1 kHz and
# f2 = sqrt(3) * 10 MHz = 17.3205 MHz, and T0 = sqrt(1 + 1e8) * sqrt(4/3) =
# 11547.005 puts |T| = 1 at fc = 10 MHz. There arg T = -atan(1e4) - atan(1/sqrt(3))
# = -89.99427 - 30 = -119.99427 degrees, so the margin is 60.00573 degrees. The
# file carries T through Tv and Ti with a driver to load ratio of 0.05 + 0.02j.
set hand [post hand]

test ota_post-hand-1 {two-pole loop against the hand calculation} -body {
    list [dict get $hand code] [near [figure $hand pm1_ph2_deg] 60.00573 0.5]
} -result {0 1}

test ota_post-hand-2 {crossover of the two-pole loop} -body {
    near [figure $hand fc1_ph2_mhz] 10 0.01
} -result 1

# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------

test ota_post-limit-1 {a margin of 59.9 degrees reads below 60} -body {
    set value [figure [post pm_below] pm1_deg]
    list [expr {$value < 60}] [near $value 59.9 0.05]
} -result {1 1}

test ota_post-limit-2 {a margin of 60.1 degrees reads above 60} -body {
    set value [figure [post pm_above] pm1_deg]
    list [expr {$value > 60}] [near $value 60.1 0.05]
} -result {1 1}

test ota_post-limit-3 {a gain of 59.9 dB reads below 60} -body {
    set value [figure [post gain_below] gain1_db]
    list [expr {$value < 60}] [near $value 59.9 1e-3]
} -result {1 1}

# ---------------------------------------------------------------------------
# least of several
# ---------------------------------------------------------------------------

test ota_post-order-1 {phase 2 the smaller margin} -body {
    list [near [figure $base pm1_deg] 65 0.05] [expr {[figure $base pm1_deg] == [figure $base pm1_ph2_deg]}]
} -result {1 1}

test ota_post-order-2 {phase 1 the smaller margin} -body {
    set result [post pm_order]
    list [near [figure $result pm1_deg] 62 0.05] [expr {[figure $result pm1_deg] == [figure $result pm1_ph1_deg]}]
} -result {1 1}

test ota_post-order-3 {low common mode the smallest gain} -body {
    list [figure $base gain1_db] [figure $base gain1_cm_lo_db] [figure $base gain1_cm_mid_db] [figure $base gain1_cm_hi_db]
} -result {70 70 72 74}

test ota_post-order-4 {high common mode the smallest gain} -body {
    set result [post gain_order]
    list [figure $result gain1_db] [figure $result gain1_cm_lo_db] [figure $result gain1_cm_mid_db] \
        [figure $result gain1_cm_hi_db]
} -result {70 74 72 70}

test ota_post-order-5 {middle common mode the smallest gain} -body {
    set result [post gain_middle]
    list [figure $result gain1_db] [figure $result gain1_cm_mid_db]
} -result {71 71}

test ota_post-order-6 {CMFB margin the least of both phases, either order} -body {
    set result [post cm_order]
    list [near [figure $base cmpm1_deg] 72 0.05] [near [figure $result cmpm1_deg] 50 0.05]
} -result {1 1}

# ---------------------------------------------------------------------------
# refusals
# ---------------------------------------------------------------------------

test ota_post-fail-1 {a missing file fails with no figures} -body {
    set result [post base ota_cmloop_ph2.txt]
    list [expr {[dict get $result code] != 0}] [dict size [dict get $result figures]] \
        [string match *ota_cmloop_ph2.txt*missing* [dict get $result message]]
} -result {1 0 1}

test ota_post-fail-2 {a garbled number fails with no figures} -body {
    set result [post garbled]
    list [expr {[dict get $result code] != 0}] [dict size [dict get $result figures]] \
        [string match {*not a finite number*} [dict get $result message]]
} -result {1 0 1}

test ota_post-fail-3 {a non-finite operating point value fails} -body {
    set result [post nonfinite]
    list [expr {[dict get $result code] != 0}] [dict size [dict get $result figures]] \
        [string match {*iavdd*} [dict get $result message]]
} -result {1 0 1}

test ota_post-fail-4 {a loop gain that never crosses unity leaves out its margin only} -body {
    set result [post nocross]
    set figures [dict get $result figures]
    list [dict get $result code] [dict exists $figures pm1_deg] [dict exists $figures fc1_ph1_mhz] \
        [dict exists $figures gain1_db] [dict exists $figures cm1_err_mv] \
        [string match {*not measured (pm1_deg*never crosses unity*} [dict get $result message]]
} -result {0 0 0 1 1 1}

test ota_post-fail-6 {an open CMFB loop leaves out its margin and reports the common mode} -body {
    set result [post cmopen]
    set figures [dict get $result figures]
    list [dict get $result code] [dict exists $figures cmpm1_deg] [figure $result cm1_err_mv] \
        [figure $result vocm1_v] [dict exists $figures pm1_deg] \
        [string match {*not measured (cmpm1_deg*above unity*} [dict get $result message]]
} -result {0 0 1200 2.85 1 1}

test ota_post-fail-5 {a missing operating point file fails} -body {
    set result [post base ota_op.txt]
    list [expr {[dict get $result code] != 0}] [dict size [dict get $result figures]]
} -result {1 0}

file delete -force $work
cleanupTests
