#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# loop_run.tcl -- runs the loop bench on the drawn cells
# ---------------------------------------------------------------------------
#
# signoff's command form: SIGNOFF_NETLIST holds the drawn cells (the OTAs and
# the comparator) as signoff simulates them, and sdm2_core, which is not
# drawn, comes from its schematic. The deck is benches/loop.sp without its
# own models and cells, at the corner's header and supply.

source [file join [file dirname [file normalize [info script]]] tables.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)

# deck
set lines [lines [file join $root benches loop.sp]]
set body {}
foreach line [lrange $lines 1 end] {
    if {![regexp -nocase {^\.(lib|include)\s} $line]} {
        lappend body $line
    }
}
if {[lsearch -regexp $body {^\.end\s*$}] < 0} {
    fail "benches/loop.sp has no .end line"
}
set body [lreplace $body end end]
set deck [list \
    "* loop bench at $env(SIGNOFF_CORNER)" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"$env(SIGNOFF_NETLIST)\"" \
    ".include \"[file join $root cells sdm2_core.spice]\"" \
    ".include \"[file join $root benches sdm2_logic_xspice.spice]\"" \
    {*}$body \
    ".param vdd=$env(SIGNOFF_VDD)" \
    ".end"]
set channel [open [file join $folder run.sp] w]
puts $channel [join $deck \n]
close $channel

# simulation; a stopped transient or any error fails
cd $folder
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
    fail "ngspice failed: $message"
}
set channel [open run.log]
set log [read $channel]
close $channel
foreach pattern {{Timestep too small} {^Error} {simulation\(s\) aborted}} {
    if {[regexp -line -- $pattern $log line]} {
        fail "ngspice: $line (see [file join $folder run.log])"
    }
}

puts [exec tclsh [file join $root benches loop_post.tcl]]
