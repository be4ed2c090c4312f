# ---------------------------------------------------------------------------
# loop.test -- the ideal loop of model/loop.tcl
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model loop.tcl]

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values]/double([llength $values])}
}

# x1 gains 0.25 (u - v) each cycle, so over the N kept cycles the mean of v
# differs from the mean of u by (x1 at the start - x1 at the end)/(0.25 N),
# at most 2 peak1/(0.25 N). The dither is uniform and adds at most 1e-4.
proc tracks {dc} {
    lassign [loop::run 0.25 0.0 1 0.0 $dc] bits peak1
    set bound [expr {2*$peak1/(0.25*8192) + 1e-4}]
    expr {abs([mean $bits] - $dc) <= $bound}
}

test loop-1 {the bit mean follows a DC input of a quarter of full scale} -body {
    tracks 0.25
} -result 1

test loop-2 {the bit mean follows a DC input of minus a half} -body {
    tracks -0.5
} -result 1

test loop-3 {the bit mean of a zero input is zero within the bound} -body {
    tracks 0.0
} -result 1

test loop-4 {a quantiser offset moves the second integrator by about itself} -body {
    lassign [loop::run 0.25 0.0 1 0.0 0.0] - - peak0
    lassign [loop::run 0.25 0.0 1 0.3 0.0] - - peak3
    expr {$peak3 > $peak0 + 0.15}
} -result 1

test loop-5 {the bits are +1 and -1 only} -body {
    lassign [loop::run 0.25 0.5 2] bits
    lsort -unique $bits
} -result {-1.0 1.0}

cleanupTests
