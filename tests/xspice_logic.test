# ---------------------------------------------------------------------------
# xspice_logic.test -- XSPICE sdm2_logic against the Verilog in Icarus
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases xspice]
set work   [file join $root build tests xspice_logic]
set logic  [file join $root benches sdm2_logic_xspice.spice]

set outputs {PHI1 PHI1E PHI2 PHI2E PHI1B PHI2B DOUT}

# Every gate of the XSPICE model adds 1 ps and the register 2 ps, and an edge
# that goes through two gates comes 2 ps late. An XSPICE edge may therefore
# come 0 to 5 ps after the same edge in Icarus, in ns below. Half of TE or
# TNO moves an edge by 2.5 ns or more.
set lag_least 0.0
set lag_most  0.005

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

# The TNO and TE defaults of the top module in PATH, in ns, as a dict.
proc verilog_defaults {path} {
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

# A SPICE time with an optional scale letter, in ns.
proc spice_ns {value} {
    set scales {f 1e-6 p 1e-3 n 1.0 u 1e3 m 1e6}
    if {[regexp -nocase {^([-+0-9.eE]+?)([fpnum]?)s?$} $value -> number scale]
        && [string is double -strict $number]} {
        if {$scale eq ""} {
            return [expr {$number * 1e9}]
        }
        return [expr {$number * [dict get $scales [string tolower $scale]]}]
    }
    error "$value is not a time"
}

# The TNO and TE defaults of the params: line of the subcircuit in PATH, in
# ns, as a dict.
proc spice_defaults {path} {
    set text [slurp $path]
    if {![regexp -nocase -line {^\.subckt\s+sdm2_logic_xspice\s[^\n]*(\n\+[^\n]*)*} $text header]} {
        error "[file tail $path] has no subcircuit sdm2_logic_xspice"
    }
    set result {}
    foreach name {TNO TE} {
        if {![regexp -nocase "\\s[string tolower $name]\\s*=\\s*(\\S+)" $header -> value]
            || [catch {spice_ns $value} ns]} {
            error "[file tail $path] has no readable default of [string tolower $name]"
        }
        dict set result $name $ns
    }
    return $result
}

# A folder with an init file of one thread, for SPICE_USERINIT_DIR, so that
# no .spiceinit of the user or the kit is read.
proc spiceinit {} {
    set folder [file join $::work init]
    file mkdir $folder
    spill [file join $folder .spiceinit] "set num_threads=1\n"
    return $folder
}

# Runs ngspice in batch mode on DECK from its own folder. Returns what it
# printed, with a last line that gives a non-zero exit status.
proc ngspice {deck} {
    require ngspice env
    set init [spiceinit]
    set here [pwd]
    cd [file dirname $deck]
    try {
        if {[catch {exec env SPICE_USERINIT_DIR=$init ngspice -b [file tail $deck] 2>@1} output options]} {
            set status [dict get $options -errorcode]
            regsub {\nchild process exited abnormally$} $output "" output
            if {[lindex $status 0] eq "CHILDSTATUS"} {
                append output "\nngspice exited with [lindex $status 2]"
            } else {
                append output "\nngspice did not run: [lindex $status 0]"
            }
        }
    } finally {
        cd $here
    }
    return $output
}

# ---------------------------------------------------------------------------
# edge stimulus, as in phases.test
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

# Short pulses against the fall delays: CLK and RSTN dip or spike for 3, 7
# and 12 ns (shorter than TE, between TE and TNO, longer than TNO) inside
# either phase, and CLK goes back 2 ns after a rising edge. The dict is of the
# form that stimulus returns.
proc glitches {} {
    global period
    set half [expr {$period / 2.0}]
    set t    10.0
    set clk  {}
    set d    {}
    set k    0
    foreach {place width} {none 0 high 3 high 7 high 12 low 3 low 7 low 12 rise 2 none 0 none 0 none 0} {
        set pulses {}
        switch $place {
            high { lappend pulses [expr {$t + 200.0}] 0 [expr {$t + 200.0 + $width}] 1 }
            low  { lappend pulses [expr {$t + $half + 200.0}] 1 [expr {$t + $half + 200.0 + $width}] 0 }
            rise { lappend pulses [expr {$t + $width}] 0 [expr {$t + 2.0 * $width}] 1 }
        }
        lappend clk $t 1
        foreach {time value} $pulses {
            if {$time < $t + $half} {
                lappend clk $time $value
            }
        }
        lappend clk [expr {$t + $half}] 0
        foreach {time value} $pulses {
            if {$time > $t + $half} {
                lappend clk $time $value
            }
        }
        if {$k > 0} {
            lappend d [format %.3f [expr {$t + 40.0}]] [expr {$k % 2}]
        }
        set t [expr {$t + $period}]
        incr k
    }
    set clk [lmap {time value} $clk {list [format %.3f $time] $value}]
    set clk [concat {*}$clk]
    set rstn [list [format %.3f [expr {10.0 + 1.1 * $period}]] 1]
    foreach {start width} {8.3 3 9.3 7 9.8 12 10.4 3 10.6 7} {
        set time [expr {10.0 + $start * $period}]
        lappend rstn [format %.3f $time] 0 [format %.3f [expr {$time + $width}]] 1
    }
    dict create CLK $clk RSTN $rstn D $d end [format %.3f [expr {$t + $period}]]
}

# An Icarus testbench that drives STIMULUS into sdm2_logic with the TNO and
# TE of PARAMETERS (ns), where given, and prints every output change as
# "time name value".
proc icarus_bench {stimulus parameters} {
    set overrides [lmap {name value} $parameters {string cat .$name ( $value )}]
    set instance [expr {[llength $overrides] ? "sdm2_logic #([join $overrides {, }])" : "sdm2_logic"}]
    set text "`timescale 1ns/1ps\nmodule edges_tb;\n"
    append text "    reg CLK = 1'b0;\n    reg RSTN;\n    reg D = 1'b0;\n"
    append text "    wire PHI1, PHI1E, PHI2, PHI2E, PHI1B, PHI2B, DOUT;\n"
    append text "    $instance dut (.CLK(CLK), .RSTN(RSTN), .D(D), .PHI1(PHI1), .PHI1E(PHI1E),\n"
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
    foreach name $::outputs {
        append text "    always @($name) \$display(\"%.3f $name %b\", \$realtime, $name);\n"
    }
    append text "    initial #([dict get $stimulus end]) \$finish(0);\nendmodule\n"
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

# Edges of the Icarus bench on rtl/*.v under STIMULUS with PARAMETERS.
proc icarus_run {name stimulus {parameters {}}} {
    require iverilog vvp timeout
    set folder [file join $::work $name]
    file mkdir $folder
    set bench [file join $folder edges_tb.v]
    spill $bench [icarus_bench $stimulus $parameters]
    set sources [lsearch -all -inline -not [lsort [glob -directory [file join $::root rtl] *.v]] *_tb.v]
    exec iverilog -g2012 -o [file join $folder edges.vvp] -s edges_tb $bench {*}$sources 2>@1
    icarus_edges [exec timeout 60 vvp -n [file join $folder edges.vvp] 2>@1]
}

# ---------------------------------------------------------------------------
# the XSPICE model in ngspice
# ---------------------------------------------------------------------------

# An ngspice deck that drives STIMULUS from a d_source vector file into the
# subcircuit of file SUBCKT, with the instance parameters PARAMETERS and the
# control lines SETTINGS, and prints every output change to TABLE with
# eprint.
proc xspice_deck {stimulus vectors table subckt parameters settings} {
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

    set pins [string tolower $::outputs]
    set text "* edges of sdm2_logic_xspice\n"
    append text ".include \"$subckt\"\n"
    append text "asource \[clk rstn d\] vectors\n"
    append text ".model vectors d_source input_file=\"$vectors\"\n"
    append text "xlogic clk rstn d $pins sdm2_logic_xspice [join $parameters]\n"
    append text ".control\nset num_threads=1\n"
    foreach line $settings {
        append text "$line\n"
    }
    append text "tran 1n [dict get $stimulus end]n\n"
    append text "eprint $pins > $table\n.endc\n.end\n"
}

# Output changes after 5 ns in an eprint TABLE of the outputs, as a dict of
# {time value} lists by upper-case name. The first row holds the values at
# time 0, and each later row the values after a change. Errors on a table
# without rows, and on a row of states that is not a time and one state per
# output.
proc eprint_edges {path} {
    set states {0s 0 1s 1 Us x}
    set edges {}
    set last  {}
    set rows  0
    foreach line [split [slurp $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set values [lrange $fields 1 end]
        set garbled [expr {[llength $values] != [llength $::outputs]}]
        if {![string is double -strict [lindex $fields 0]]} {
            if {[llength [lsearch -all -regexp $fields {^[01U][srzu]$}]] == 0} {
                continue
            }
            set garbled 1
        }
        foreach value $values {
            if {![dict exists $states $value]} {
                set garbled 1
            }
        }
        if {$garbled} {
            error "[file tail $path] has a garbled row: [string trim $line]"
        }
        set time [expr {[lindex $fields 0] * 1e9}]
        foreach name $::outputs value $values {
            set level [dict get $states $value]
            if {$rows > 0 && $level ne [dict get $last $name] && $time > 5.0} {
                dict lappend edges $name [format %.6f $time] $level
            }
            dict set last $name $level
        }
        incr rows
    }
    if {$rows == 0} {
        error "[file tail $path] has no rows"
    }
    return $edges
}

# Problems of an ngspice run: error lines, a failed exit, and a table that
# was not written.
proc ngspice_problems {output table} {
    set problems {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|.*mif-error|.*simulation interrupted|.*could not find|.*impossible delay|ngspice exited|ngspice did not run)} $line]} {
            lappend problems "ngspice: [string trim $line]"
        }
    }
    if {![file exists $table]} {
        lappend problems "ngspice wrote no [file tail $table]"
    }
    return $problems
}

# Edges of the subcircuit in file SUBCKT under STIMULUS, with the instance
# parameters PARAMETERS (name value ...) and the control lines SETTINGS.
# Errors on any problem of the ngspice run.
proc xspice_run {name subckt stimulus {parameters {}} {settings {}}} {
    if {![file exists $subckt]} {
        error "[file tail $subckt] is missing"
    }
    set folder [file join $::work $name]
    file mkdir $folder
    set deck  [file join $folder edges.sp]
    set table [file join $folder edges.txt]
    set pairs [lmap {key value} $parameters {string cat $key = $value}]
    file delete $table
    spill $deck [xspice_deck $stimulus [file join $folder vectors.txt] $table $subckt $pairs $settings]
    set output [ngspice $deck]
    set problems [ngspice_problems $output $table]
    if {[llength $problems]} {
        error [join $problems \n]
    }
    eprint_edges $table
}

# Differences between the Icarus edges REFERENCE and the XSPICE edges EDGES:
# each output must change the same number of times, to the same values, and
# each edge must lag its reference by lag_least to lag_most.
proc compare {reference edges} {
    set problems {}
    foreach name $::outputs {
        set want [expr {[dict exists $reference $name] ? [dict get $reference $name] : {}}]
        set have [expr {[dict exists $edges $name] ? [dict get $edges $name] : {}}]
        if {[llength $want] != [llength $have]} {
            lappend problems "$name changes [expr {[llength $have] / 2}] times, not [expr {[llength $want] / 2}]"
            continue
        }
        foreach {t1 v1} $want {t2 v2} $have {
            set lag [expr {$t2 - $t1}]
            if {$v1 ne $v2 || $lag < $::lag_least - 1e-9 || $lag > $::lag_most + 1e-9} {
                lappend problems "$name goes to $v2 at $t2 ns, not to $v1 at $t1 ns"
                break
            }
        }
    }
    return $problems
}

# The least and greatest lag of EDGES behind REFERENCE in ps, over every
# output.
proc lag_range {reference edges} {
    set lags {}
    foreach name $::outputs {
        foreach {t1 v1} [dict get $reference $name] {t2 v2} [dict get $edges $name] {
            lappend lags [expr {round(($t2 - $t1) * 1000.0)}]
        }
    }
    set lags [lsort -integer $lags]
    list [lindex $lags 0] [lindex $lags end]
}

# EDGES with every time of output NAME moved by SHIFT ns.
proc shifted {edges name shift} {
    set moved {}
    foreach {time value} [dict get $edges $name] {
        lappend moved [format %.6f [expr {$time + $shift}]] $value
    }
    dict set edges $name $moved
    return $edges
}

# A copy of the subcircuit in the work folder with the text OLD replaced by
# NEW. Errors unless OLD occurs once.
proc patched {name old new} {
    set text  [slurp $::logic]
    set count [expr {([string length $text] - [string length [string map [list $old {}] $text]]) / [string length $old]}]
    if {$count != 1} {
        error "[file tail $::logic] holds '$old' $count times"
    }
    set text [string map [list $old $new] $text]
    set path [file join $::work $name.spice]
    spill $path $text
    return $path
}

# ---------------------------------------------------------------------------
# tools and defaults
# ---------------------------------------------------------------------------

test xspice-tools-1 {ngspice and Icarus are on PATH} -body {
    require ngspice iverilog vvp
} -result {}

test xspice-defaults-1 {the subcircuit's TNO and TE defaults are the Verilog's} -body {
    set verilog [verilog_defaults [file join $root rtl sdm2_logic.v]]
    set spice   [spice_defaults $logic]
    list $spice [expr {abs([dict get $spice TNO] - [dict get $verilog TNO]) < 1e-9
                       && abs([dict get $spice TE] - [dict get $verilog TE]) < 1e-9}]
} -result {{TNO 10.0 TE 5.0} 1}

test xspice-defaults-2 {a subcircuit without a TNO default fails} -body {
    catch {spice_defaults [file join $cases tno_missing.spice]} message
    set message
} -result {tno_missing.spice has no readable default of tno}

test xspice-defaults-3 {a garbled TE default fails} -body {
    catch {spice_defaults [file join $cases te_garbled.spice]} message
    set message
} -result {te_garbled.spice has no readable default of te}

test xspice-defaults-4 {SPICE times are read with their scale} -body {
    list [spice_ns 10n] [spice_ns 2.5ns] [spice_ns 1e-8] [spice_ns 500p] [catch {spice_ns 10x}]
} -result {10.0 2.5 10.0 0.5 1}

# ---------------------------------------------------------------------------
# edges against Icarus at five duty cycles
# ---------------------------------------------------------------------------

set reference [icarus_run icarus [stimulus]]

test xspice-edges-1 {the XSPICE model has the edges of the Verilog, 0 to 5 ps late} -body {
    set edges [xspice_run good $logic [stimulus]]
    list [compare $reference $edges] [expr {[llength [dict get $edges PHI1]] / 2}] \
         [expr {[llength [dict get $edges DOUT]] / 2}] [lag_range $reference $edges]
} -result {{} 192 32 {1 2}}

test xspice-edges-2 {pulses shorter than TE and TNO give the edges of the Verilog} -body {
    set stimulus [glitches]
    set other [icarus_run icarus_glitches $stimulus]
    set edges [xspice_run glitches $logic $stimulus]
    list [compare $other $edges] [expr {[llength [dict get $edges PHI1]] / 2}] [lag_range $other $edges]
} -result {{} 26 {1 2}}

# XSPICE takes transport delays unless digital_delay_type asks for inertial
# ones. The long fall delays must give the same edges either way.
test xspice-edges-3 {the edges do not depend on XSPICE's delay type} -body {
    set stimulus [glitches]
    set other [icarus_run icarus_glitches $stimulus]
    lmap type {2 3} {
        compare $other [xspice_run glitches_$type $logic $stimulus {} [list "set digital_delay_type=$type"]]
    }
} -result {{} {}}

test xspice-edges-4 {TNO and TE set on the instance reach the gates} -body {
    set other [icarus_run icarus_20_7 [stimulus] {TNO 20.0 TE 7.0}]
    set edges [xspice_run good_20_7 $logic [stimulus] {tno 20n te 7n}]
    list [compare $other $edges] [llength [compare $reference $edges]]
} -result {{} 6}

test xspice-edges-5 {a copy with half of TNO fails} -body {
    set copy [patched tno_half {fall_delay={tno}} {fall_delay={tno/2}}]
    lindex [compare $reference [xspice_run tno_half $copy [stimulus]]] 0
} -match glob -result {PHI* goes to 1 at * ns, not to 1 at * ns}

test xspice-edges-6 {a copy with half of TE fails} -body {
    set copy [patched te_half {fall_delay={te + base}} {fall_delay={te/2 + base}}]
    lindex [compare $reference [xspice_run te_half $copy [stimulus]]] 0
} -match glob -result {PHI1 goes to 0 at * ns, not to 0 at * ns}

test xspice-edges-7 {a copy with half of TE on PHIxB alone fails} -body {
    set copy [patched teb_half {rise_delay={te + base}} {rise_delay={te/2 + base}}]
    compare $reference [xspice_run teb_half $copy [stimulus]]
} -match glob -result {{PHI1B goes to 1 at * ns, not to 1 at * ns} {PHI2B goes to 1 at * ns, not to 1 at * ns}}

test xspice-edges-8 {a missing output fails} -body {
    set edges [xspice_run good $logic [stimulus]]
    dict unset edges DOUT
    compare $reference $edges
} -result {{DOUT changes 0 times, not 32}}

# ---------------------------------------------------------------------------
# the lag window
# ---------------------------------------------------------------------------

test xspice-lag-1 {a lag just inside the window passes at both ends} -body {
    set edges [shifted [shifted $reference PHI1 0.0049] PHI2E 0.0]
    compare $reference $edges
} -result {}

test xspice-lag-2 {a lag just past the window fails at both ends} -body {
    set edges [shifted [shifted $reference PHI1 0.0051] PHI2E -0.0001]
    compare $reference $edges
} -match glob -result {{PHI1 goes to * ns, not to *} {PHI2E goes to * ns, not to *}}

test xspice-lag-3 {the lag range takes the least and greatest lag in either order} -body {
    set base $reference
    foreach name $outputs {
        set base [shifted $base $name 0.002]
    }
    set first  [shifted [shifted $base PHI1 0.002] PHI2 -0.001]
    set second [shifted [shifted $base PHI1 -0.001] PHI2 0.002]
    list [lag_range $reference $first] [lag_range $reference $second]
} -result {{1 4} {1 4}}

test xspice-lag-4 {a wrong value at the right time fails} -body {
    set edges $reference
    dict set edges DOUT [lreplace [dict get $edges DOUT] 1 1 x]
    compare $reference $edges
} -match glob -result {{DOUT goes to x at * ns, not to 1 at * ns}}

test xspice-lag-5 {an extra edge fails} -body {
    set edges $reference
    dict lappend edges PHI2B 99999.0 1
    compare $reference $edges
} -result {{PHI2B changes 190 times, not 189}}

# ---------------------------------------------------------------------------
# broken runs
# ---------------------------------------------------------------------------

test xspice-error-1 {an ngspice error fails} -body {
    catch {xspice_run unknown [file join $cases unknown_model.spice] [stimulus]} message
    lrange [split $message \n] end-2 end
} -result {{ngspice: Error: incomplete or empty netlist} {ngspice: ngspice exited with 1} {ngspice wrote no edges.txt}}

test xspice-error-2 {a model error names the gate} -body {
    catch {xspice_run unknown [file join $cases unknown_model.spice] [stimulus]} message
    lsearch -inline -glob [split $message \n] {*MIF-ERROR*}
} -result {ngspice: MIF-ERROR - unable to find definition of model xlogic:early}

test xspice-error-3 {a missing subcircuit file fails} -body {
    catch {xspice_run none [file join $work none.spice] [stimulus]} message
    set message
} -result {none.spice is missing}

test xspice-error-4 {an eprint table without rows fails} -body {
    set path [file join $work empty.txt]
    spill $path "\n**** Results Data ****\n\n"
    catch {eprint_edges $path} message
    set message
} -result {empty.txt has no rows}

test xspice-error-5 {a garbled eprint row fails} -body {
    set path [file join $work garbled.txt]
    spill $path [string map {{ 1s } { 1q }} [slurp [file join $work good edges.txt]]]
    catch {eprint_edges $path} message
    string match {garbled.txt has a garbled row: *} $message
} -result 1

test xspice-error-6 {a garbled time fails} -body {
    set path [file join $work garbled_time.txt]
    spill $path [regsub {\n0\.000000000e\+00 } [slurp [file join $work good edges.txt]] "\n0.0000o0000e+00 "]
    catch {eprint_edges $path} message
    string match {garbled_time.txt has a garbled row: 0.0000o0000e+00 *} $message
} -result 1

test xspice-error-7 {an ngspice run that writes no table fails} -body {
    ngspice_problems "No. of Data Rows : 5\n" [file join $work nothing.txt]
} -result {{ngspice wrote no nothing.txt}}

test xspice-error-8 {an ngspice error fails beside a written table} -body {
    ngspice_problems "Error: no such vector dout\n" [file join $work good edges.txt]
} -result {{ngspice: Error: no such vector dout}}

file delete -force $work
cleanupTests
