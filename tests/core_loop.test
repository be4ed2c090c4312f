# ---------------------------------------------------------------------------
# core_loop.test -- sdm2_core schematic with the XSPICE logic, DC input
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests core_loop]
set deck [file join $root benches core_loop.sp]

file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the deck from benches/ at tt with the kit's .spiceinit and one thread,
# writing into the work folder. Returns ngspice's output.
proc run_deck {} {
    global env work deck
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set init [file join $work init]
    file mkdir $init
    set kit [slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set channel [open [file join $init .spiceinit] w]
    puts $channel "$kit\nset num_threads=1"
    close $channel
    set here [pwd]
    cd [file dirname $deck]
    try {
        catch {exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$init SIGNOFF_DIR=$work \
            ngspice -b [file tail $deck] 2>@1} output
    } finally {
        cd $here
    }
    return $output
}

# DOUT half a period after each rising CLK edge, as 1 and -1.
proc bits {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time v(clk) v(dout)}} {
        error "[file tail $path]: unexpected header '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} {
            error "[file tail $path]: garbled line '$line'"
        }
        lappend rows $line
    }
    set vdd 0.0
    foreach row $rows {
        set vdd [expr {max($vdd, [lindex $row 1])}]
    }
    set period [expr {1/1.024e6}]
    set rises {}
    set previous {}
    foreach row $rows {
        lassign $row t clk
        if {$previous ne {} && [lindex $previous 1] < $vdd/2 && $clk >= $vdd/2} {
            lappend rises $t
        }
        set previous $row
    }
    set result {}
    foreach rise $rises {
        set at [expr {$rise + $period/2}]
        set value {}
        foreach row $rows {
            if {[lindex $row 0] >= $at} {
                set value [lindex $row 2]
                break
            }
        }
        if {$value eq {}} break
        lappend result [expr {$value > $vdd/2 ? 1 : -1}]
    }
    return $result
}

# The first integrator gains 0.25 (u - v) a period, so over N periods the
# mean of v differs from u by at most 2 |x1|/(0.25 N). With |x1| under one
# full scale and the 50 periods after the first 10, that is 0.16.
test core_loop-1 {DOUT follows a DC input of a quarter of full scale} -body {
    set output [run_deck]
    set file [file join $work core_loop.txt]
    if {![file exists $file]} {
        error "the deck wrote no core_loop.txt:\n[string range $output end-2000 end]"
    }
    set kept [lrange [bits $file] 10 end]
    if {[llength $kept] < 45} {
        error "only [llength $kept] periods after the first 10"
    }
    set mean [expr {[tcl::mathop::+ {*}$kept]/double([llength $kept])}]
    list [expr {abs($mean - 0.25) <= 0.16}] [format %.2f $mean]
} -match glob -result {1 *}

cleanupTests
