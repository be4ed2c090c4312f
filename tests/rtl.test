# ---------------------------------------------------------------------------
# rtl.test -- property testbench of sdm2_logic and its planted faults
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set rtl    [file join $root rtl]
set cases  [file join $root tests cases rtl]
set faults [file join $root tests faults]
set work   [file join $root build tests rtl]

file delete -force $work
file mkdir $work

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

# Errors with the name of the first tool of ARGS that is not on PATH.
proc require {args} {
    foreach tool $args {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    return ""
}

# Compiles FILES with Icarus, top module TOP and the parameters of the list
# OVERRIDES (name value ...) in folder DIR and runs the image for at most
# SECONDS. Returns what it printed. A run that the limit stopped or that
# exited non-zero gets a last line that says so.
proc simulate {dir top files {seconds 60} {overrides {}}} {
    require iverilog vvp timeout
    file mkdir $dir
    set image [file join $dir $top.vvp]
    set options {}
    foreach {name value} $overrides {
        lappend options -P$top.$name=$value
    }
    if {[catch {exec iverilog -g2012 {*}$options -o $image -s $top {*}$files 2>@1} output]} {
        error "iverilog failed on $top: $output"
    }
    if {[catch {exec timeout $seconds vvp -n $image 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "vvp did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
        if {[lindex $status 2] == 124} {
            append output "\ntimed out after $seconds s"
        } else {
            append output "\nvvp exited with [lindex $status 2]"
        }
    }
    return $output
}

# The testbench and design files of an rtl folder.
proc sources {folder} {
    lsort [glob -directory $folder *.v]
}

# Verdict of a testbench's output: PASS, or FAIL and the failed properties.
# The last line must be PASS or FAIL and agree with the property lines, or
# the verdict is FAIL with that line.
proc verdict {output} {
    set lines  [lmap line [split [string trim $output] \n] {string trim $line}]
    set failed {}
    foreach line $lines {
        if {[regexp {^FAIL (\w+):} $line -> name]} {
            lappend failed $name
        }
    }
    set last [lindex $lines end]
    if {$last eq "PASS" && [llength $failed] == 0} {
        return PASS
    }
    if {$last eq "FAIL" && [llength $failed] > 0} {
        return [list FAIL {*}$failed]
    }
    return [list FAIL "closing line: $last"]
}

# The value printed as "NAME = value".
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name"
    }
    return $value
}

# Copies rtl/ to a folder of the work area, applies tests/faults/NAME.patch
# without fuzz and returns the verdict of the testbench on the copy.
proc fault {name} {
    require patch
    set copy [file join $::work $name]
    file mkdir $copy
    file copy [file join $::root rtl] $copy
    set patch [file join $::faults $name.patch]
    if {[catch {exec patch -s -F 0 -p1 -d $copy -i $patch 2>@1} output]} {
        error "$name.patch does not apply: $output"
    }
    verdict [simulate $copy sdm2_logic_tb [sources [file join $copy rtl]]]
}

# ---------------------------------------------------------------------------
# tools
# ---------------------------------------------------------------------------

test rtl-tools-1 {Icarus and Verilator are on PATH} -body {
    require iverilog vvp verilator
} -result {}

test rtl-tools-2 {a missing tool is named} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work empty]
    array unset ::auto_execs
} -body {
    catch {require iverilog vvp verilator} message
    set message
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -result {iverilog is not on PATH}

# ---------------------------------------------------------------------------
# the design
# ---------------------------------------------------------------------------

set output [simulate [file join $work design] sdm2_logic_tb [sources $rtl]]

test rtl-1 {sdm2_logic passes every property} -body {
    verdict $output
} -result PASS

test rtl-2 {the gaps are TNO and the advances TE at every edge} -body {
    lmap name {gap12_min gap21_min advance1_min advance1_max advance2_min advance2_max} {
        figure $output $name
    }
} -result {10.000 10.000 5.000 5.000 5.000 5.000}

test rtl-3 {every property was checked} -body {
    lmap name {overlap early gap follow reset complement activity} {
        expr {[figure $output "checks $name"] > 0}
    }
} -result {1 1 1 1 1 1 1}

test rtl-4 {five duty cycles of 100 periods each ran} -body {
    figure $output periods
} -result 500

# ---------------------------------------------------------------------------
# limits of the checks, 2 ps either side
# ---------------------------------------------------------------------------

# Runs the testbench on the design expecting the parameters of OVERRIDES.
proc expecting {name overrides} {
    verdict [simulate [file join $::work $name] sdm2_logic_tb [sources $::rtl] 60 $overrides]
}

test rtl-limit-1 {a gap 1 ps short of the expected TNO passes} -body {
    expecting tno_inside {TNO 10.001}
} -result PASS

test rtl-limit-2 {a gap 3 ps short of the expected TNO fails} -body {
    expecting tno_outside {TNO 10.003}
} -result {FAIL gap}

test rtl-limit-3 {an advance 1 ps off the expected TE passes, in both directions} -body {
    list [expecting te_inside_low {TE 4.999}] [expecting te_inside_high {TE 5.001}]
} -result {PASS PASS}

# The rest state is checked TE after RSTN falls, so a TE expected short
# fails reset as well.
test rtl-limit-4 {an advance 3 ps off the expected TE fails, in both directions} -body {
    list [expecting te_outside_low {TE 4.997}] [expecting te_outside_high {TE 5.003}]
} -result {{FAIL early reset} {FAIL early}}

# ---------------------------------------------------------------------------
# planted faults, one a property
# ---------------------------------------------------------------------------

test rtl-fault-overlap {PHI1E rising with CLK fails overlap} -body {
    set result [fault rtl_overlap]
    list [lindex $result 0] [expr {"overlap" in $result}]
} -result {FAIL 1}

test rtl-fault-early {PHI1 falling with PHI1E fails early} -body {
    fault rtl_early
} -result {FAIL early}

test rtl-fault-gap {a hold of TNO/2 fails gap} -body {
    fault rtl_gap
} -result {FAIL gap}

test rtl-fault-follow {DOUT registered on the falling edge fails follow} -body {
    fault rtl_follow
} -result {FAIL follow}

test rtl-fault-reset {phases that run during reset fail reset} -body {
    fault rtl_reset
} -result {FAIL reset}

test rtl-fault-complement {PHI1B switching with PHI1E fails complement} -body {
    fault rtl_complement
} -result {FAIL complement}

test rtl-fault-activity {a stopped PHI2 pair fails activity} -body {
    fault rtl_activity
} -result {FAIL activity}

# ---------------------------------------------------------------------------
# testbenches that do not close
# ---------------------------------------------------------------------------

test rtl-hang {a testbench that does not finish fails} -body {
    verdict [simulate [file join $work hang] hang_tb [list [file join $cases hang_tb.v]] 2]
} -result {FAIL {closing line: timed out after 2 s}}

test rtl-silent {a testbench without a closing line fails} -body {
    verdict [simulate [file join $work silent] silent_tb [list [file join $cases silent_tb.v]]]
} -result {FAIL {closing line: checks overlap = 10}}

test rtl-verdict-1 {PASS after a failed property fails} -body {
    verdict "FAIL gap: 1 of 10 checks, first at 5.000 ns\nPASS"
} -result {FAIL {closing line: PASS}}

test rtl-verdict-2 {FAIL without a failed property fails as it stands} -body {
    verdict "checks gap = 10\nFAIL"
} -result {FAIL {closing line: FAIL}}

test rtl-verdict-3 {empty output fails} -body {
    verdict ""
} -result {FAIL {closing line: }}

test rtl-verdict-4 {every failed property is named} -body {
    verdict "FAIL overlap: 2 of 9 checks\nFAIL gap: 2 of 4 checks\nFAIL"
} -result {FAIL overlap gap}

file delete -force $work
cleanupTests
