#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# loop.tcl -- ideal sdm2 loop, cycle by cycle
# ---------------------------------------------------------------------------
#
# tclsh model/loop.tcl coefficient | offset
#
# The loop of sdm2 with ideal integrators: x1 += 0.25 (u - v) and
# x2 += 0.5 x1 - c2 v, with the delaying integrators' order (x2 takes x1
# before x1 is updated) and v = +1 when x2 is at or above the quantiser's
# offset, else -1. Levels are in units of full scale, VREFP - VREFN. The input
# is a tone on bin 8 of 8192 plus uniform noise of +-1e-4 from a seeded
# generator. 1000 cycles are dropped before the 8192 that are kept.
#
#   coefficient  SNDR and integrator peaks for c2 = 0.25 and 0.5 at -6 dBFS
#                over three seeds, and against amplitude for each
#   offset       SNDR over three seeds and second-integrator peak for
#                quantiser offsets of 0 to 0.2 of full scale, c2 = 0.25

source [file join [file dirname [file normalize [info script]]] sndr.tcl]

namespace eval loop {
    variable settle 1000
    variable points 8192
    variable dither 1e-4
}

# Runs the loop with a tone of AMPLITUDE and a DC input DC. Returns the bits
# and the largest |x1| and |x2| over the kept cycles.
proc loop::run {c2 amplitude seed {offset 0.0} {dc 0.0}} {
    variable settle
    variable points
    variable dither
    set pi 3.141592653589793
    set x1    0.0
    set x2    0.0
    set peak1 0.0
    set peak2 0.0
    set bits  {}
    set state $seed
    for {set n 0} {$n < $settle + $points} {incr n} {
        set state [expr {(16807*$state) % 2147483647}]
        set noise [expr {2*$dither*($state/2147483647.0 - 0.5)}]
        set u [expr {$dc + $amplitude*sin(2*$pi*8*$n/double($points)) + $noise}]
        set v [expr {$x2 >= $offset ? 1.0 : -1.0}]
        set x2 [expr {$x2 + 0.5*$x1 - $c2*$v}]
        set x1 [expr {$x1 + 0.25*($u - $v)}]
        if {$n >= $settle} {
            lappend bits $v
            set peak1 [expr {max($peak1, abs($x1))}]
            set peak2 [expr {max($peak2, abs($x2))}]
        }
    }
    return [list $bits $peak1 $peak2]
}

# SNDR of a record of bits at the nominal clock, or the error's first words
# where the tone check refuses it (an overloaded loop).
proc loop::sndr {bits} {
    if {[catch {sndr::of_record $bits 1.024e6} figure]} {
        return "([lindex [split $figure :] 0])"
    }
    return [format %.1f $figure]
}

proc loop::coefficient {} {
    puts [format "%-6s %-10s %-5s %-10s %-8s %-8s" c2 amplitude seed "SNDR (dB)" "peak x1" "peak x2"]
    foreach c2 {0.25 0.5} {
        foreach seed {1 2 3} {
            lassign [run $c2 0.5 $seed] bits peak1 peak2
            puts [format "%-6.2f %-10.2f %-5d %-10s %-8.3f %-8.3f" $c2 0.5 $seed [sndr $bits] $peak1 $peak2]
        }
        foreach amplitude {0.7 0.8 0.9 0.95} {
            lassign [run $c2 $amplitude 1] bits peak1 peak2
            puts [format "%-6.2f %-10.2f %-5d %-10s %-8.3f %-8.3f" $c2 $amplitude 1 [sndr $bits] $peak1 $peak2]
        }
    }
}

proc loop::offset {} {
    puts [format "%-8s %-22s %-16s %-16s" offset "SNDR, seeds 1 to 3 (dB)" "peak x2, -6 dBFS" "peak x2, -2 dBFS"]
    foreach offset {0 0.01 0.02 0.05 0.1 0.2} {
        set figures {}
        set peak6 0.0
        foreach seed {1 2 3} {
            lassign [run 0.25 0.5 $seed $offset] bits - peak
            lappend figures [sndr $bits]
            set peak6 [expr {max($peak6, $peak)}]
        }
        lassign [run 0.25 0.794 1 $offset] - - peak2
        puts [format "%-8.2f %-22s %-16.3f %-16.3f" $offset [join $figures " "] $peak6 $peak2]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        coefficient { loop::coefficient }
        offset      { loop::offset }
        default     { puts stderr "usage: tclsh model/loop.tcl coefficient | offset"; exit 1 }
    }
}
