# ---------------------------------------------------------------------------
# stops.test -- loop transients that stopped with 'Timestep too small'
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases stops]
set work  [file join $root build tests stops]

file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copies a case with the kit's path filled in, runs it on one thread and
# returns the last time point, or the stop message.
proc run_case {name} {
    global env cases work
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folder [file join $work $name]
    file mkdir [file join $folder init]
    set map [list @PDK_ROOT@ $env(PDK_ROOT) @CASE@ $folder]
    spill [file join $folder init .spiceinit] [string map $map [slurp [file join $cases spiceinit]]]
    spill [file join $folder run.sp] [string map $map [slurp [file join $cases $name run.sp]]]
    file copy -force [file join $cases $name cells.spice] [file join $folder cells.spice]
    set here [pwd]
    cd $folder
    try {
        catch {exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=[file join $folder init] \
            ngspice -b run.sp 2>@1} output
    } finally {
        cd $here
    }
    if {[regexp {Timestep too small; time = (\S+),} $output -> time]} {
        return "stopped at $time"
    }
    if {[regexp {tend = (\S+)} $output -> time]} {
        return [format "ran to %.3g" $time]
    }
    error "no result:\n[string range $output end-1500 end]"
}

# Each case is the sndr deck as signoff wrote it, with 'stop when' halting
# the transient at the start of the saved record, 250 us. The transient's
# end time, the record's start and the stop condition stay as they were
# when the stop was found, because a change of any of them moved the stop. They fail until the stops are
# cured (sdm2 design note, section 4.4) and are listed in tests/misses.
test stops-1 {tt at -40 C, 10 ns steps, runs to 250 us} -body {
    run_case tt_cold
} -result {ran to 0.00025}

test stops-2 {ff_cold, 10 ns steps, runs to 250 us} -body {
    run_case ff_cold
} -result {ran to 0.00025}

test stops-3 {ff_cold with the comparator of commit 3e9f328, 50 ns steps, runs to 250 us} -body {
    run_case ff_cold_preamp
} -result {ran to 0.00025}

cleanupTests
