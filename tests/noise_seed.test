# ---------------------------------------------------------------------------
# noise_seed.test -- trnoise does not repeat under a fixed seed, trrandom does
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests noise_seed]
set deck [file join $root tests cases noise seed.sp]

file delete -force $work

# Runs the deck in its own folder under the work folder and returns the
# columns a (trnoise) and b (trrandom) of what it wrote.
proc run_deck {name} {
    global work deck
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folder [file join $work $name]
    file mkdir $folder
    catch {exec env SIGNOFF_DIR=$folder ngspice -b $deck 2>@1} output
    set path [file join $folder seed.txt]
    if {![file exists $path]} {
        error "ngspice wrote no seed.txt:\n$output"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time v(a) v(b)}} {
        error "seed.txt: unexpected header '[lindex $lines 0]'"
    }
    set a {}
    set b {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} {
            error "seed.txt: garbled line '$line'"
        }
        lappend a [lindex $line 1]
        lappend b [lindex $line 2]
    }
    if {[llength $a] < 20} {
        error "seed.txt holds [llength $a] rows"
    }
    return [list $a $b]
}

set first  [run_deck first]
set second [run_deck second]

test noise_seed-1 {two runs with the same seed give different trnoise sequences} -body {
    expr {[lindex $first 0] ne [lindex $second 0]}
} -result 1

test noise_seed-2 {two runs with the same seed give the same trrandom sequence} -body {
    expr {[lindex $first 1] eq [lindex $second 1]}
} -result 1

test noise_seed-3 {the trrandom sequence changes over the run} -body {
    llength [lsort -unique [lindex $first 1]]
} -match regexp -result {^([5-9]|[1-9][0-9]+)$}

cleanupTests
