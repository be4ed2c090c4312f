#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# quantiser_offset.tcl -- ideal loop's tolerance to comparator offset
# ---------------------------------------------------------------------------
#
# tclsh model/quantiser_offset.tcl
#
# The ideal sdm2 loop (gains 0.25 and 0.5, second feedback coefficient 0.5,
# delaying integrators, levels in units of VREFP - VREFN) with an offset at
# the quantiser. Prints the in-band SNDR of an 8192-cycle record at -6 dBFS
# (periodic Hann window, tone on bin 8, signal bins 7 to 9, noise bins 2 to
# 32) and the second integrator's largest output at -6 and -2 dBFS.

set pi 3.141592653589793

proc record {offset amplitude cycles} {
    set x1 0.0
    set x2 0.0
    set bits {}
    set peak 0.0
    for {set n 0} {$n < $cycles + 1000} {incr n} {
        set u [expr {$amplitude*sin(2*$::pi*8*$n/8192.0)}]
        set v [expr {$x2 >= $offset ? 1.0 : -1.0}]
        set x2 [expr {$x2 + 0.5*($x1 - 0.5*$v)}]
        set x1 [expr {$x1 + 0.25*($u - $v)}]
        if {$n >= 1000} {
            lappend bits $v
            set peak [expr {max($peak, abs($x2))}]
        }
    }
    return [list $bits $peak]
}

proc sndr {bits} {
    set count [llength $bits]
    set signal 0.0
    set noise  0.0
    for {set k 2} {$k <= 32} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach bit $bits {
            set x [expr {$bit*(0.5 - 0.5*cos(2*$::pi*$n/$count))}]
            set re [expr {$re + $x*cos(2*$::pi*$k*$n/$count)}]
            set im [expr {$im - $x*sin(2*$::pi*$k*$n/$count)}]
            incr n
        }
        set power [expr {$re*$re + $im*$im}]
        if {$k >= 7 && $k <= 9} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    return [expr {10*log10($signal/$noise)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [format "%-10s %-12s %-16s %-16s" offset "SNDR (dB)" "peak x2, -6 dBFS" "peak x2, -2 dBFS"]
    foreach offset {0 0.01 0.02 0.05 0.1 0.2} {
        lassign [record $offset 0.5 8192] bits peak6
        lassign [record $offset 0.794 8192] - peak2
        puts [format "%-10.2f %-12.1f %-16.3f %-16.3f" $offset [sndr $bits] $peak6 $peak2]
    }
}
