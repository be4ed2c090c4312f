# ---------------------------------------------------------------------------
# quantiser_offset.test -- SNDR of the offset study on known records
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model quantiser_offset.tcl]

proc tone {amplitude {harmonic 0} {bin 24}} {
    set samples {}
    for {set n 0} {$n < 8192} {incr n} {
        lappend samples [expr {$amplitude*sin(2*$::pi*8*$n/8192.0)
            + $harmonic*sin(2*$::pi*$bin*$n/8192.0)}]
    }
    return $samples
}

test quantiser_offset-1 {a pure tone on bin 8 reads above 120 dB} -body {
    expr {[sndr [tone 0.5]] > 120}
} -result 1

# A harmonic 60 dB under the tone, far from its window's skirt, is all of the
# noise: the SNDR is 60 dB by hand.
test quantiser_offset-2 {a harmonic 60 dB down on bin 24 reads 60.0 dB} -body {
    format %.2f [sndr [tone 0.5 0.5e-3]]
} -result 60.00

test quantiser_offset-3 {a harmonic out of band on bin 40 is not counted} -body {
    expr {[sndr [tone 0.5 0.5e-3 40]] > 120}
} -result 1

cleanupTests
