#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# loop_post.tcl -- figures of the loop bench
# ---------------------------------------------------------------------------
#
# Run as `tclsh benches/loop_post.tcl` with SIGNOFF_DIR set to the run's
# folder. The deck writes loop.txt (CLK, DOUT, VCM, the second integrator's
# summing nodes and outputs at every time point) and loop_ngspice.txt (the
# summing-node excursion as ngspice's own vectors give it).
#
# The comparator decides when PHI1 rises, 15 ns after CLK rises. The kick
# of an edge is the fall of the output common mode from its value 14 ns
# after the CLK edge to its lowest in the 50 ns that follow.

set before   14e-9
set window   50e-9
set agree    1e-5

source [file join [file dirname [file normalize [info script]]] tables.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

set names {time v(clk) v(dout) v(xcore.vcm) v(xcore.s2p) v(xcore.s2n) v(xcore.x2p) v(xcore.x2n)}
set rows  [table loop.txt $names 100]

# ---------------------------------------------------------------------------
# summing-node excursion
# ---------------------------------------------------------------------------

set excursion 0.0
set vdd       0.0
foreach row $rows {
    lassign $row time clk dout vcm s2p s2n
    set excursion [expr {max($excursion, abs($s2p - $vcm), abs($s2n - $vcm))}]
    set vdd       [expr {max($vdd, $clk)}]
}

set words [regexp -all -inline {\S+} [lindex [lines [file join $folder loop_ngspice.txt]] 0]]
if {[llength $words] != 2 || [lindex $words 0] ne "s2_excursion_v" || ![finite [lindex $words 1]]} {
    fail "loop_ngspice.txt: 's2_excursion_v NUMBER' expected"
}
set theirs [lindex $words 1]
if {abs($theirs - $excursion) > $agree} {
    fail [format "the excursion reads %.6f V here and %.6f V from ngspice" $excursion $theirs]
}

# ---------------------------------------------------------------------------
# kick and bitstream
# ---------------------------------------------------------------------------

# rising CLK edges through vdd/2
set edges {}
set previous {}
foreach row $rows {
    set clk [lindex $row 1]
    if {$previous ne {} && [lindex $previous 1] < $vdd/2 && $clk >= $vdd/2} {
        lappend edges [lindex $row 0]
    }
    set previous $row
}
if {[llength $edges] < 10} {
    fail "loop.txt holds [llength $edges] rising CLK edges, at least 10 expected"
}
set period [expr {([lindex $edges end] - [lindex $edges 0])/([llength $edges] - 1)}]

set kick  0.0
set bits  {}
foreach edge $edges {
    set reference {}
    set lowest    {}
    set bit       {}
    foreach row $rows {
        lassign $row time clk dout vcm s2p s2n x2p x2n
        set cm [expr {($x2p + $x2n)/2}]
        if {$time <= $edge + $before} {
            set reference $cm
        } elseif {$time <= $edge + $before + $window} {
            set lowest [expr {$lowest eq {} ? $cm : min($lowest, $cm)}]
        }
        if {$bit eq {} && $time >= $edge + $period/2} {
            set bit [expr {$dout > $vdd/2 ? 1 : -1}]
        }
    }
    if {$reference ne {} && $lowest ne {}} {
        set kick [expr {max($kick, $reference - $lowest)}]
    }
    if {$bit ne {}} {
        lappend bits $bit
    }
}
if {[llength $bits] < 10} {
    fail "loop.txt holds [llength $bits] bits, at least 10 expected"
}

puts [format "s2_excursion_mv = %.3f" [expr {$excursion*1000}]]
puts [format "x2_kick_mv = %.3f" [expr {$kick*1000}]]
puts [format "dout_mean = %.4f" [expr {[tcl::mathop::+ {*}$bits]/double([llength $bits])}]]
