# ---------------------------------------------------------------------------
# phases.test -- sdm2_logic through d_cosim, gaps at the switch gates
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases rtl]
set faults [file join $root tests faults]
set work   [file join $root build tests phases]
set model  [file join $root build cosim sdm2_logic.so]

# A measured gap or advance may lie 1 ns from TNO or TE. The bridges ramp up
# and down in the same 2 ns, so a correct model meets the half-supply
# crossings within a few ps. 1 ns is 10 % of TNO and 20 % of TE, so a factor
# of 2 (5 or 20 ns, 2.5 or 10 ns) fails, and so does a gap taken from the
# early phase's fall (TNO + TE) or an early phase that falls after its phase.
set tolerance 1.0

# Edges of the d_cosim model may differ from Icarus's by this much, in ns,
# after the d_cosim delay of 1 ps.
set edge_tolerance 0.005

set figures {gap12_min gap12_max gap21_min gap21_max
             advance1_min advance1_max advance2_min advance2_max}

file delete -force $work
file mkdir $work

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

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

# Errors with the name of the first tool of ARGS that is not on PATH.
proc require {args} {
    foreach tool $args {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    return ""
}

# The TNO and TE defaults of the top module in PATH, as a dict.
proc defaults {path} {
    set text [slurp $path]
    set result {}
    foreach name {TNO TE} {
        if {![regexp "parameter\\s+real\\s+$name\\s*=\\s*(\[^,)\\s\]+)\\s*\[,)\]" $text -> value]
            || ![string is double -strict $value]} {
            error "[file tail $path] has no readable default of $name"
        }
        dict set result $name $value
    }
    return $result
}

# A folder with the kit's .spiceinit and one thread, for SPICE_USERINIT_DIR.
proc spiceinit {} {
    global env work
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $work init]
    file mkdir $folder
    set kit [slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    spill [file join $folder .spiceinit] "$kit\nset num_threads=1\n"
    return $folder
}

# Runs ngspice in batch mode on DECK from its own folder. Returns what it
# printed.
proc ngspice {deck} {
    require ngspice env
    set init [spiceinit]
    set here [pwd]
    cd [file dirname $deck]
    try {
        catch {exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$init ngspice -b [file tail $deck] 2>@1} output
    } finally {
        cd $here
    }
    return $output
}

# Runs benches/phases.sp on the built model.
proc bench {} {
    if {![file exists $::model]} {
        error "[file tail $::model] is missing: make cosim builds it"
    }
    ngspice [file join $::root benches phases.sp]
}

# Whether VALUE is a finite number.
proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# Problems of an ngspice output of phases.sp against TNO and TE, empty when
# every figure is printed once, is a number and lies within the tolerance.
proc judge {output tno te} {
    set problems {}
    foreach line [split $output \n] {
        if {[regexp {^(Error|.*d_cosim failed|Cannot open)} $line]} {
            lappend problems "ngspice: [string trim $line]"
        }
    }
    foreach name $::figures {
        set found [regexp -all -inline -line "^$name = (.*)\$" $output]
        if {[llength $found] == 0} {
            lappend problems "$name missing"
            continue
        }
        if {[llength $found] > 2} {
            lappend problems "$name printed [expr {[llength $found] / 2}] times"
            continue
        }
        set value [string trim [lindex $found 1]]
        if {![finite $value]} {
            lappend problems "$name is not a number: $value"
            continue
        }
        set target [expr {[string match gap* $name] ? $tno : $te}]
        if {abs($value - $target) > $::tolerance} {
            lappend problems "$name = $value, more than $::tolerance ns from $target"
        }
    }
    return $problems
}

# The output of the good run with the lines of NAME replaced by VALUE for
# each NAME VALUE pair. A VALUE of {} removes the line.
proc edited {pairs} {
    set text [slurp [file join $::cases phases_ok.txt]]
    foreach {name value} $pairs {
        if {$value eq ""} {
            regsub -line "^$name = .*\n" $text "" text
        } else {
            regsub -line "^$name = .*\$" $text "$name = $value" text
        }
    }
    return $text
}

# ---------------------------------------------------------------------------
# edge stimulus shared by Icarus and d_cosim
# ---------------------------------------------------------------------------

set period 976.5625
set duties {0.50 0.30 0.70 0.02 0.98}
set cycles 20

# Times in ns of the value changes of CLK, RSTN and D, as a dict of
# {time value} lists. D changes 40 ns after every rising CLK edge in a fixed
# pattern, so DOUT toggles too.
proc stimulus {} {
    global period duties cycles
    set clk   {}
    set d     {}
    set t     10.0
    set n     0
    set level 0
    foreach duty $duties {
        for {set k 0} {$k < $cycles} {incr k} {
            lappend clk [format %.3f $t] 1 [format %.3f [expr {$t + $duty*$period}]] 0
            set value [expr {($n * 7 / 3) % 2}]
            if {$value != $level} {
                lappend d [format %.3f [expr {$t + 40.0}]] $value
                set level $value
            }
            set t [expr {$t + $period}]
            incr n
        }
    }
    set rstn [list [format %.3f [expr {10.0 + 3.3*$period}]] 1 \
                   [format %.3f [expr {10.0 + 45.6*$period}]] 0 \
                   [format %.3f [expr {10.0 + 47.1*$period}]] 1]
    dict create CLK $clk RSTN $rstn D $d end [format %.3f [expr {$t + $period}]]
}

# An Icarus testbench that drives STIMULUS into sdm2_logic and prints every
# output change as "time name value".
proc icarus_bench {stimulus} {
    set text "`timescale 1ns/1ps\nmodule edges_tb;\n"
    append text "    reg CLK = 1'b0;\n    reg RSTN;\n    reg D = 1'b0;\n"
    append text "    wire PHI1, PHI1E, PHI2, PHI2E, PHI1B, PHI2B, DOUT;\n"
    append text "    sdm2_logic dut (.CLK(CLK), .RSTN(RSTN), .D(D), .PHI1(PHI1), .PHI1E(PHI1E),\n"
    append text "        .PHI2(PHI2), .PHI2E(PHI2E), .PHI1B(PHI1B), .PHI2B(PHI2B), .DOUT(DOUT));\n"
    append text "    initial #(0.001) RSTN = 1'b0;\n"
    foreach name {CLK RSTN D} {
        set last 0.0
        append text "    initial begin\n"
        foreach {time value} [dict get $stimulus $name] {
            append text "        #([format %.3f [expr {$time - $last}]]) $name = 1'b$value;\n"
            set last $time
        }
        append text "    end\n"
    }
    foreach name {PHI1 PHI1E PHI2 PHI2E PHI1B PHI2B DOUT} {
        append text "    always @($name) \$display(\"%.3f $name %b\", \$realtime, $name);\n"
    }
    append text "    initial #([dict get $stimulus end]) \$finish(0);\nendmodule\n"
}

# An ngspice deck that drives STIMULUS into the d_cosim model from a
# d_source vector file and writes the outputs to VCD.
proc cosim_deck {stimulus vectors vcd} {
    set changes {}
    foreach name {CLK RSTN D} {
        foreach {time value} [dict get $stimulus $name] {
            lappend changes [list $time $name $value]
        }
    }
    set levels {CLK 0 RSTN 0 D 0}
    set lines [list "0 0s 0s 0s"]
    foreach change [lsort -real -index 0 $changes] {
        lassign $change time name value
        dict set levels $name $value
        lappend lines [format "%.4fe-9 %ss %ss %ss" $time {*}[dict values $levels]]
    }
    spill $vectors "[join $lines \n]\n"

    set text "* edges of sdm2_logic in d_cosim\n"
    append text "asource \[clk rstn d\] vectors\n"
    append text ".model vectors d_source input_file=\"$vectors\"\n"
    append text "alogic \[clk rstn d\] \[phi1 phi1e phi2 phi2e phi1b phi2b dout\] logic\n"
    append text ".model logic d_cosim simulation=\"$::model\" delay=1p\n"
    append text ".control\nset num_threads=1\ntran 1n [dict get $stimulus end]n\n"
    append text "eprvcd phi1 phi1e phi2 phi2e phi1b phi2b dout > $vcd\n.endc\n.end\n"
}

# Output changes after 5 ns printed by the Icarus bench, as a dict of
# {time value} lists by upper-case name.
proc icarus_edges {output} {
    set edges {}
    foreach line [split $output \n] {
        if {[llength $line] == 3 && [string is double -strict [lindex $line 0]]} {
            lassign $line time name value
            if {$time > 5.0} {
                dict lappend edges $name $time $value
            }
        }
    }
    return $edges
}

# Output changes after 5 ns in an ngspice VCD, in the same form. ngspice
# picks the time unit of the file.
proc vcd_edges {path} {
    set text [slurp $path]
    set units {fs 1e-6 ps 1e-3 ns 1.0 us 1e3}
    if {![regexp {\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end} $text -> count unit]} {
        error "[file tail $path] has no readable timescale"
    }
    set scale [expr {$count * [dict get $units $unit]}]
    set ids   {}
    set edges {}
    set time  0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\$var \S+ \d+ (\S+) (\S+) \$end} $line -> id name]} {
            dict set ids $id [string toupper $name]
        } elseif {[regexp {^#(\d+)$} $line -> count]} {
            set time [expr {$count * $scale}]
        } elseif {[regexp {^([01xz])(\S+)$} $line -> value id] && [dict exists $ids $id]} {
            if {$time > 5.0} {
                dict lappend edges [dict get $ids $id] [format %.3f $time] $value
            }
        }
    }
    return $edges
}

# Differences between two edge dicts: each output must change the same
# number of times, to the same values, within the tolerance after OFFSET.
proc compare {reference edges offset} {
    set problems {}
    foreach name {PHI1 PHI1E PHI2 PHI2E PHI1B PHI2B DOUT} {
        set want [expr {[dict exists $reference $name] ? [dict get $reference $name] : {}}]
        set have [expr {[dict exists $edges $name] ? [dict get $edges $name] : {}}]
        if {[llength $want] != [llength $have]} {
            lappend problems "$name changes [expr {[llength $have] / 2}] times, not [expr {[llength $want] / 2}]"
            continue
        }
        foreach {t1 v1} $want {t2 v2} $have {
            if {$v1 ne $v2 || abs($t2 - $t1 - $offset) > $::edge_tolerance} {
                lappend problems "$name goes to $v2 at $t2 ns, not to $v1 at $t1 ns"
                break
            }
        }
    }
    return $problems
}

# Edges of the Icarus bench on the design in folder RTL.
proc icarus_run {name rtl} {
    require iverilog vvp timeout
    set folder [file join $::work $name]
    file mkdir $folder
    set bench [file join $folder edges_tb.v]
    spill $bench [icarus_bench [stimulus]]
    set sources [lsearch -all -inline -not [lsort [glob -directory $rtl *.v]] *_tb.v]
    exec iverilog -g2012 -o [file join $folder edges.vvp] -s edges_tb $bench {*}$sources 2>@1
    icarus_edges [exec timeout 60 vvp -n [file join $folder edges.vvp] 2>@1]
}

# ---------------------------------------------------------------------------
# tools and build
# ---------------------------------------------------------------------------

test phases-tools-1 {ngspice, Verilator and make are on PATH} -body {
    require ngspice verilator make
} -result {}

test phases-tools-2 {a missing ngspice is named} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work empty]
    array unset ::auto_execs
} -body {
    catch {ngspice [file join $root benches phases.sp]} message
    set message
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -result {ngspice is not on PATH}

test phases-build {make cosim builds the d_cosim model} -body {
    if {[catch {exec make -C $root cosim 2>@1} output]} {
        error "make cosim failed: $output"
    }
    file exists $model
} -result 1

# ---------------------------------------------------------------------------
# TNO and TE from the Verilog
# ---------------------------------------------------------------------------

test phases-defaults-1 {TNO and TE are read from the top module} -body {
    defaults [file join $root rtl sdm2_logic.v]
} -result {TNO 10.0 TE 5.0}

test phases-defaults-2 {a top module without TNO fails} -body {
    catch {defaults [file join $cases tno_missing.v]} message
    set message
} -result {tno_missing.v has no readable default of TNO}

test phases-defaults-3 {a TNO that is not a number fails} -body {
    catch {defaults [file join $cases tno_garbled.v]} message
    set message
} -result {tno_garbled.v has no readable default of TNO}

set limits [defaults [file join $root rtl sdm2_logic.v]]
set tno    [dict get $limits TNO]
set te     [dict get $limits TE]

# ---------------------------------------------------------------------------
# the bench
# ---------------------------------------------------------------------------

test phases-1 {the gaps at the switch gates are TNO and the advances TE} -body {
    judge [bench] $tno $te
} -result {}

test phases-2 {the committed good output passes} -body {
    judge [slurp [file join $cases phases_ok.txt]] $tno $te
} -result {}

test phases-3 {a gap just inside the tolerance passes, in both directions} -body {
    judge [edited {gap12_min 9.05 gap21_max 10.95}] $tno $te
} -result {}

test phases-4 {a gap just past the tolerance fails, in both directions} -body {
    judge [edited {gap12_max 11.05 gap21_min 8.95}] $tno $te
} -result {{gap12_max = 11.05, more than 1.0 ns from 10.0} {gap21_min = 8.95, more than 1.0 ns from 10.0}}

test phases-5 {an advance just past the tolerance fails, in both directions} -body {
    judge [edited {advance1_min 3.95 advance2_max 6.05 advance2_min 4.05}] $tno $te
} -result {{advance1_min = 3.95, more than 1.0 ns from 5.0} {advance2_max = 6.05, more than 1.0 ns from 5.0}}

test phases-6 {a gap of twice or half TNO fails} -body {
    judge [edited {gap12_min 20 gap21_min 5}] $tno $te
} -result {{gap12_min = 20, more than 1.0 ns from 10.0} {gap21_min = 5, more than 1.0 ns from 10.0}}

test phases-7 {a gap from the early phase and a swapped fall order fail} -body {
    judge [edited {gap12_min 15 advance1_min -5}] $tno $te
} -result {{gap12_min = 15, more than 1.0 ns from 10.0} {advance1_min = -5, more than 1.0 ns from 5.0}}

test phases-8 {a missing figure fails} -body {
    judge [edited {gap21_max {}}] $tno $te
} -result {{gap21_max missing}}

test phases-9 {a garbled or non-finite figure fails} -body {
    judge [edited {gap12_min ten advance1_max nan advance2_min inf}] $tno $te
} -result {{gap12_min is not a number: ten} {advance1_max is not a number: nan} {advance2_min is not a number: inf}}

test phases-10 {a figure printed twice fails} -body {
    judge "[edited {}]\ngap12_min = 10\n" $tno $te
} -result {{gap12_min printed 2 times}}

test phases-11 {an ngspice error fails} -body {
    judge "Error: measure  t1f  when(WHEN) : out of interval\n[edited {}]" $tno $te
} -result {{ngspice: Error: measure  t1f  when(WHEN) : out of interval}}

test phases-12 {the committed output of a run without the model fails} -body {
    set problems [judge [slurp [file join $cases phases_nomodel.txt]] $tno $te]
    list [string match {ngspice: Cannot open shared library*} [lindex $problems 0]] \
         [llength [lsearch -all $problems {*= -1E+06, more than*}]]
} -result {1 8}

test phases-13 {a copy of the deck beside no model fails} -body {
    set copy [file join $work nomodel benches]
    file mkdir $copy
    file copy -force [file join $root benches phases.sp] $copy
    set problems [judge [ngspice [file join $copy phases.sp]] $tno $te]
    list [string match {ngspice: Cannot open shared library*} [lindex $problems 0]] \
         [llength [lsearch -all $problems {*= -1E+06, more than*}]]
} -result {1 8}

test phases-14 {the bench refuses to run without the built model} -setup {
    set saved $model
    set model [file join $work none sdm2_logic.so]
} -body {
    catch {bench} message
    set message
} -cleanup {
    set model $saved
} -result {sdm2_logic.so is missing: make cosim builds it}

# ---------------------------------------------------------------------------
# d_cosim edges against Icarus at five duty cycles
# ---------------------------------------------------------------------------

test phases-edges-1 {the d_cosim model has the edges of the Verilog in Icarus} -body {
    set reference [icarus_run icarus [file join $root rtl]]
    set folder [file join $work cosim]
    file mkdir $folder
    set deck [file join $folder edges.sp]
    set vcd [file join $folder edges.vcd]
    spill $deck [cosim_deck [stimulus] [file join $folder vectors.txt] $vcd]
    set output [ngspice $deck]
    if {![file exists $vcd]} {
        error "ngspice wrote no VCD: $output"
    }
    set cosim [vcd_edges $vcd]
    list [compare $reference $cosim 0.001] [expr {[llength [dict get $cosim PHI1]] / 2}]
} -result {{} 192}

test phases-edges-2 {edges of a design with TNO/2 on one hold differ} -body {
    set copy [file join $work gap]
    file mkdir $copy
    file copy [file join $root rtl] $copy
    exec patch -s -F 0 -p1 -d $copy -i [file join $faults rtl_gap.patch]
    set other [icarus_run icarus_gap [file join $copy rtl]]
    lindex [compare $other [vcd_edges [file join $work cosim edges.vcd]] 0.001] 0
} -match glob -result {PHI2 goes to 1 at * ns, not to 1 at * ns}

test phases-edges-3 {a missing output in the VCD fails} -body {
    set edges [vcd_edges [file join $work cosim edges.vcd]]
    dict unset edges DOUT
    compare [icarus_run icarus [file join $root rtl]] $edges 0.001
} -match glob -result {{DOUT changes 0 times, not *}}

test phases-edges-4 {a VCD without a readable timescale fails} -body {
    set path [file join $work garbled.vcd]
    spill $path [string map {{$timescale} {$timescal}} [slurp [file join $work cosim edges.vcd]]]
    catch {vcd_edges $path} message
    set message
} -result {garbled.vcd has no readable timescale}

file delete -force $work
cleanupTests
