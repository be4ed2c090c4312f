# ---------------------------------------------------------------------------
# sndr_deck.test -- the sndr deck's control script on a square wave
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests sndr_deck]
set post [file join $root benches sndr_post.tcl]

file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The circuit of tests/cases/sndr_deck/square.sp under the control script of
# benches/sndr.sp, run by ngspice, then the post script. Returns the figures.
proc run {} {
    global root work post
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set bench [slurp [file join $root benches sndr.sp]]
    set start [string first ".control" $bench]
    if {$start < 0} {
        error "benches/sndr.sp has no control script"
    }
    set deck [file join $work square.sp]
    set channel [open $deck w]
    puts $channel [slurp [file join $root tests cases sndr_deck square.sp]]
    puts $channel [string range $bench $start end]
    close $channel
    catch {exec env SIGNOFF_DIR=$work ngspice -b $deck 2>@1} output
    if {[catch {exec env SIGNOFF_DIR=$work [info nameofexecutable] $post 2>@1} figures]} {
        error "post script failed: $figures\nngspice:\n[string range $output end-1500 end]"
    }
    set result [dict create]
    foreach line [split $figures \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

set figures [run]

# A square wave of the bin-8 period holds odd harmonics of amplitude 1/k of
# the fundamental. Only the third (bin 24) is in the band, so the SNDR is
# 10 log10 9 = 9.542 dB.
test sndr_deck-1 {a square wave reads the SNDR of its third harmonic} -body {
    dict get $figures sndr_db
} -result 9.542

test sndr_deck-2 {ngspice's fft of the same record gives the same SNDR} -body {
    dict get $figures fft_gap_db
} -result 0.0000

test sndr_deck-3 {the bins follow the clock of the CLK source} -body {
    list [dict get $figures fclk_mhz] [dict get $figures tone_bin] [dict get $figures edge_bin]
} -result {1.024000 8 32}

cleanupTests
