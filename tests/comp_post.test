# ---------------------------------------------------------------------------
# comp_post.test -- comp bench post script on synthetic records
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set work  [file join $root build tests comp_post]
set post  [file join $root benches comp_post.tcl]
source [file join $root tests cases comp records.tcl]

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

# Runs the post script on FOLDER. Returns a dict of code, figures and message.
proc run {folder} {
    set errors [file join $::work stderr.txt]
    set code 0
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    if {[catch {exec [info nameofexecutable] $::post 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "post script did not run: $output"
        }
        set code [lindex $status 2]
    }
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create code $code figures $figures message $message]
}

# The deck's sequence: -FS, +1 mV, -1 mV, +FS, -1 mV, +1 mV, -FS, with the
# decision time of each small cycle given in ns.
proc sequence {{t1 2} {t2 3} {t4 4} {t5 5}} {
    return [list \
        {-2 0 0} \
        [list 1e-3 1 [expr {$t1*1e-9}]] \
        [list -1e-3 0 [expr {$t2*1e-9}]] \
        {2 1 1e-9} \
        [list -1e-3 0 [expr {$t4*1e-9}]] \
        [list 1e-3 1 [expr {$t5*1e-9}]] \
        {-2 0 1e-9}]
}

# CYCLES with the kick of cycle k set to KICKS k, in V.
proc kicked {cycles kicks} {
    foreach cycle $cycles kick $kicks {
        lappend result [lrange [concat $cycle $kick] 0 3]
    }
    return $result
}

proc case {name cycles {trip 0.25e-3} args} {
    set folder [file join $::work $name]
    file delete -force $folder
    set found [records::found $trip]
    records::write $folder $cycles [records::search $trip] $found {*}$args
    return $folder
}

proc figure {result name} {
    return [dict get [dict get $result figures] $name]
}

file mkdir $work

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

test comp_post-1 {the base record gives its decision times, memory, offset, current and no kick} -body {
    set result [run [case base [sequence]]]
    list [dict get $result code] [figure $result comp_tdec_pos_ns] [figure $result comp_tdec_neg_ns] \
        [figure $result comp_tdec_ns] [figure $result comp_memory] [figure $result comp_iavdd_ua] \
        [figure $result comp_offset_mv] [figure $result comp_kick_mv]
} -result {0 5.000 4.000 5.000 1 1.0000 0.2472 0.00}

test comp_post-2 {a decision just past 200 ns reads 200.5 ns} -body {
    figure [run [case slow [sequence 2 3 200.5 5]]] comp_tdec_ns
} -result 200.500

test comp_post-3 {the slower sign is picked when it is the negative one} -body {
    set result [run [case negative [sequence 7 30 4 5]]]
    list [figure $result comp_tdec_ns] [figure $result comp_tdec_pos_ns] [figure $result comp_tdec_neg_ns]
} -result {30.000 7.000 30.000}

test comp_post-4 {the slower sign is picked when it is the positive one} -body {
    set result [run [case positive [sequence 30 7 4 5]]]
    list [figure $result comp_tdec_ns] [figure $result comp_tdec_pos_ns] [figure $result comp_tdec_neg_ns]
} -result {30.000 30.000 7.000}

test comp_post-5 {a wrong positive decision after full scale reads memory 0 and the whole phase} -body {
    set cycles [sequence]
    lset cycles 1 {1e-3 0 0}
    lset cycles 2 {-1e-3 0 0}
    set result [run [case wrong_positive $cycles]]
    list [dict get $result code] [figure $result comp_memory] [figure $result comp_tdec_pos_ns]
} -result {0 0 478.000}

test comp_post-6 {a wrong negative decision after full scale reads memory 0} -body {
    set cycles [sequence]
    lset cycles 4 {-1e-3 1 0}
    lset cycles 5 {1e-3 1 0}
    set result [run [case wrong_negative $cycles]]
    list [dict get $result code] [figure $result comp_memory] [figure $result comp_tdec_neg_ns]
} -result {0 0 478.000}

# The search closes on 20.0104 mV for a trip point of 20.01 mV: the middle of
# its last bracket, which a plain bisection from +-50 mV gives by hand.
test comp_post-7 {an offset just past 20 mV reads as the middle of the last bracket} -body {
    figure [run [case offset [sequence] 20.01e-3]] comp_offset_mv
} -result 20.0104

test comp_post-8 {a negative offset keeps its sign} -body {
    figure [run [case offset_negative [sequence] -20.01e-3]] comp_offset_mv
} -result -20.0104

test comp_post-9 {a current just past 10 uA reads 10.01 uA} -body {
    figure [run [case current [sequence] 0.25e-3 10.01e-6]] comp_iavdd_ua
} -result 10.0100

# Every cycle also rises by its kick when CK falls, which must not count.
test comp_post-29 {a kick just past 56 mV reads 56.05 mV} -body {
    set result [run [case kick [kicked [sequence] {0 0 0.05605 0 0 0 0}]]]
    list [dict get $result code] [figure $result comp_kick_mv]
} -result {0 56.05}

test comp_post-30 {of two unequal kicks the larger is read, the larger one first} -body {
    figure [run [case kick_first [kicked [sequence] {0 0.05 0 0 0.02 0 0}]]] comp_kick_mv
} -result 50.00

test comp_post-31 {of two unequal kicks the larger is read, the larger one last} -body {
    figure [run [case kick_last [kicked [sequence] {0 0.02 0 0 0.05 0 0}]]] comp_kick_mv
} -result 50.00

test comp_post-32 {a kick in the first and in the last cycle is read} -body {
    list [figure [run [case kick_start [kicked [sequence] {0.03 0 0 0 0 0 0}]]] comp_kick_mv] \
         [figure [run [case kick_end [kicked [sequence] {0 0 0 0 0 0 0.03}]]] comp_kick_mv]
} -result {30.00 30.00}

# The base record with the vectors of NETS added to comp_nodes.raw, or
# replaced (records::nodes).
proc railed {name nets {header {}}} {
    set folder [case $name [sequence]]
    records::nodes $folder $nets $header
    return $folder
}

proc excess {folder} {
    set result [run $folder]
    list [dict get $result code] [figure $result comp_rail_excess_mv]
}

test comp_post-37 {a record whose nets stay within the rails reads no excess} -body {
    excess [case rails [sequence]]
} -result {0 0.00}

test comp_post-38 {a net just past 500 mV above AVDD reads 500.5 mV, one just inside 499.5 mV} -body {
    list [excess [railed above {v(xdut.pn) {2.1 3.8005 2.1 2.1}}]] \
         [excess [railed inside {v(xdut.pn) {2.1 3.7995 2.1 2.1}}]]
} -result {{0 500.50} {0 499.50}}

test comp_post-39 {a net just past 500 mV below AVSS reads 500.5 mV} -body {
    excess [railed below {v(xdut.q) {0 -0.5005 0 0}}]
} -result {0 500.50}

test comp_post-40 {of two unequal nets the larger excess is read, the larger one first} -body {
    excess [railed larger_first {v(xdut.na) {2 3.7 2 2} v(xdut.nb) {2 2 3.5 2}}]
} -result {0 400.00}

test comp_post-41 {of two unequal nets the larger excess is read, the larger one last} -body {
    excess [railed larger_last {v(xdut.na) {2 2 3.5 2} v(xdut.nb) {2 3.7 2 2}}]
} -result {0 400.00}

test comp_post-42 {of a rise and a fall the larger is read in both orders} -body {
    list [excess [railed fall_larger {v(xdut.na) {2 3.5 2 2} v(xdut.nb) {1 1 -0.3 1}}]] \
         [excess [railed rise_larger {v(xdut.na) {1 1 -0.1 1} v(xdut.nb) {2 3.5 2 2}}]]
} -result {{0 300.00} {0 200.00}}

# AVDD steps from 3.0 V to 3.6 V: 3.3 V is 300 mV over the rail at the
# second sample, and 3.6 V none at the fourth.
test comp_post-43 {the excess is taken against v(avdd) at each sample} -body {
    excess [railed supply {v(avdd) {3.0 3.0 3.6 3.6} v(d) {0 3.0 3.6 3.6} v(ck) {0 3.0 3.6 0}
                           v(xdut.op) {3.0 0 3.6 3.6} v(xdut.na) {3.0 3.3 3.3 3.6}}]
} -result {0 300.00}

test comp_post-44 {a port of the comparator beyond a rail is read} -body {
    list [excess [railed port_d {v(d) {0 3.3 3.9 3.3}}]] [excess [railed port_inn {v(inn) {1.65 -0.2 1.65 1.65}}]]
} -result {{0 600.00} {0 200.00}}

test comp_post-45 {the model's inner nodes and the bench's own nets are not read} -body {
    excess [railed inner {v(n.xdut.xm1.nsg13_hv_nmos#bi) {9 9 9 9} v(dif) {-2 2 -2 2}
                          v(xdut.xm1.int) {5 5 5 5}}]
} -result {0 0.00}

# The hand value: the source inside the subcircuit peaks at 3.72 V on a
# breakpoint, 420 mV over AVDD, and a second net dips to -0.31 V.
test comp_post-46 {a raw file that ngspice writes reads the hand value} -body {
    set folder [case ngspice [sequence]]
    set channel [open [file join $folder rails.sp] w]
    puts $channel [join {
        "* rails.sp -- two nets past the rails"
        "vavdd avdd 0 3.3"
        "vinp  inp  0 1.65"
        "vinn  inn  0 1.65"
        "vck   ck   0 pulse(0 3.3 0.1u 1n 1n 0.5u 1u)"
        "vd    d    0 3.3"
        "vdb   db   0 0"
        "vvbn  vbn  0 0.8"
        "xdut  inp inn ck d db vbn avdd 0 probe"
        ".subckt probe INP INN CK D DB VBN AVDD AVSS"
        "vp    pp   AVSS pwl(0 2.1 1u 2.1 1.2u 3.72 1.4u 2.1)"
        "rp    pp   AVSS 1meg"
        "vn    nn   AVSS pwl(0 1 0.5u 1 0.6u -0.31 0.7u 1)"
        "rn    nn   AVSS 1meg"
        ".ends"
        ".control"
        "set filetype = binary"
        "tran 10n 2u"
        "write comp_nodes.raw"
        ".endc"
        ".end"} "\n"]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b rails.sp > rails.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice did not run: $message"
    }
    list [excess $folder] [string match *v(xdut.pp)* [dict get [run $folder] message]]
} -result {{0 420.00} 1}

# ---------------------------------------------------------------------------
# records that must fail
# ---------------------------------------------------------------------------

proc fails {folder pattern} {
    set result [run $folder]
    list [dict get $result code] [string match $pattern [dict get $result message]]
}

test comp_post-10 {a missing search fails} -body {
    set folder [case no_search [sequence]]
    file delete [file join $folder comp_search.txt]
    fails $folder {*comp_search.txt is missing*}
} -result {1 1}

test comp_post-11 {a missing transient fails} -body {
    set folder [case no_tran [sequence]]
    file delete [file join $folder comp_tran.txt]
    fails $folder {*comp_tran.txt is missing*}
} -result {1 1}

test comp_post-12 {a missing trip file fails} -body {
    set folder [case no_trip [sequence]]
    file delete [file join $folder comp_trip.txt]
    fails $folder {*comp_trip.txt is missing*}
} -result {1 1}

test comp_post-13 {a garbled transient line fails} -body {
    set folder [case garbled [sequence]]
    set channel [open [file join $folder comp_tran.txt] a]
    puts $channel "1e-5 3.3 three 0 0 0 1.65 1.65"
    close $channel
    fails $folder {*'three' is not a finite number*}
} -result {1 1}

test comp_post-14 {a non-finite sample fails} -body {
    set folder [case nan [sequence]]
    set channel [open [file join $folder comp_tran.txt] a]
    puts $channel "1e-5 3.3 nan 0 0 0 1.65 1.65"
    close $channel
    fails $folder {*'nan' is not a finite number*}
} -result {1 1}

test comp_post-28 {a hexadecimal sample fails} -body {
    set folder [case hex [sequence]]
    set channel [open [file join $folder comp_tran.txt] a]
    puts $channel "1e-5 3.3 0x10 0 0 0 1.65 1.65"
    close $channel
    fails $folder {*'0x10' is not a finite number*}
} -result {1 1}

test comp_post-15 {a transient under another header fails} -body {
    set folder [case header [sequence]]
    set channel [open [file join $folder comp_tran.txt]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder comp_tran.txt] w]
    puts -nonewline $channel [string map {v(db) v(dbx)} $text]
    close $channel
    fails $folder {*the header should read*}
} -result {1 1}

test comp_post-33 {a transient without the v(inn) column fails} -body {
    set folder [case no_inn [sequence]]
    set path [file join $folder comp_tran.txt]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    foreach line $lines {
        puts $channel [join [lrange $line 0 end-1] " "]
    }
    close $channel
    fails $folder {*comp_tran.txt: the header should read*}
} -result {1 1}

test comp_post-34 {a garbled v(inp) sample fails} -body {
    set folder [case garbled_inp [sequence]]
    set path [file join $folder comp_tran.txt]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lset lines 5 [lreplace [lindex $lines 5] 6 6 1.6S]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    fails $folder {*comp_tran.txt line 6: '1.6S' is not a finite number*}
} -result {1 1}

test comp_post-16 {a search that is not monotonic fails} -body {
    set folder [case not_monotonic [sequence]]
    set channel [open [file join $folder comp_search.txt] a]
    puts $channel "0.04 0"
    close $channel
    fails $folder {*decided 0 above one of*}
} -result {1 1}

test comp_post-17 {a search that has not closed fails} -body {
    set folder [file join $work open_search]
    file delete -force $folder
    records::write $folder [sequence] [lrange [records::search 0.25e-3] 0 9] 0.25e-3
    fails $folder {*is wider than*}
} -result {1 1}

test comp_post-18 {a search that saw one decision only fails} -body {
    set folder [file join $work one_sided]
    file delete -force $folder
    set steps [lmap step [records::search 0.25e-3] {list [lindex $step 0] 1}]
    records::write $folder [sequence] $steps 0.25e-3
    fails $folder {*never saw both decisions*}
} -result {1 1}

test comp_post-19 {a sequence run about another trip point fails} -body {
    set folder [case trip_moved [sequence] 0.25e-3 1e-6 "trip = 0.001\n"]
    fails $folder {*the search found*}
} -result {1 1}

test comp_post-20 {a garbled trip file fails} -body {
    set folder [case trip_garbled [sequence] 0.25e-3 1e-6 "trip = none\n"]
    fails $folder {*one line 'trip = NUMBER' expected*}
} -result {1 1}

test comp_post-21 {current that flows into the supply fails} -body {
    fails [case current_sign [sequence] 0.25e-3 -1e-6] {*does not flow from the supply*}
} -result {1 1}

test comp_post-22 {a sequence without full scale before a small positive input fails} -body {
    set cycles {{2 1 1e-9} {-1e-3 0 2e-9} {1e-3 1 2e-9} {-1e-3 0 2e-9} {1e-3 1 2e-9} {-2 0 1e-9}}
    fails [case no_full_scale $cycles] {*no small positive input right after a full-scale one*}
} -result {1 1}

test comp_post-23 {an input that is neither small nor full scale fails} -body {
    set cycles [sequence]
    lset cycles 3 {0.1 1 1e-9}
    fails [case middle_input $cycles] {*neither small nor full scale*}
} -result {1 1}

test comp_post-24 {a small first cycle whose outputs never move fails} -body {
    set cycles [sequence]
    lset cycles 0 {-1e-3 0 2e-9}
    fails [case unsettled $cycles] {*do not settle*}
} -result {1 1}

# A latch without its reset stayed at 0 through the whole sequence at
# sf_cold, full scale included.
test comp_post-35 {a sequence stuck at 0 reads memory 0 and the whole phase for both signs} -body {
    set cycles [lmap cycle [sequence] {list [lindex $cycle 0] 0 0}]
    set result [run [case stuck $cycles]]
    list [dict get $result code] [figure $result comp_memory] [figure $result comp_tdec_pos_ns] \
        [figure $result comp_tdec_neg_ns]
} -result {0 0 478.000 478.000}

test comp_post-36 {a wrong full-scale decision reads memory 0 and the repeat after it the whole phase} -body {
    set cycles [sequence]
    lset cycles 3 {2 0 0}
    lset cycles 4 {-1e-3 0 0}
    set result [run [case wrong_full_scale $cycles]]
    list [dict get $result code] [figure $result comp_memory] [figure $result comp_tdec_neg_ns] \
        [figure $result comp_tdec_pos_ns]
} -result {0 0 478.000 5.000}

test comp_post-27 {a decision later than the phase reads as a wrong one} -body {
    set result [run [case late [sequence 2 3 490 5]]]
    list [dict get $result code] [figure $result comp_memory] [figure $result comp_tdec_neg_ns]
} -result {0 0 478.000}

test comp_post-25 {a repeated decision of a correct comparator fails as a garbled sequence} -body {
    set cycles [sequence]
    lset cycles 2 {1e-3 1 3e-9}
    fails [case repeated $cycles] {*repeats the decision before it*}
} -result {1 1}

test comp_post-26 {a run folder that is not set fails} -body {
    set code [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] $post 2>@1} message]
    list $code [string match {*SIGNOFF_DIR is not set*} $message]
} -result {1 1}

test comp_post-47 {a missing raw file fails} -body {
    set folder [case no_raw [sequence]]
    file delete [file join $folder comp_nodes.raw]
    fails $folder {*comp_nodes.raw is missing*}
} -result {1 1}

test comp_post-48 {a raw file cut short fails} -body {
    set folder [case raw_short [sequence]]
    set channel [open [file join $folder comp_nodes.raw] r+]
    chan truncate $channel [expr {[file size [file join $folder comp_nodes.raw]] - 8}]
    close $channel
    fails $folder {*bytes of samples*}
} -result {1 1}

test comp_post-49 {a sample that is not a number fails} -body {
    fails [railed raw_nan {v(xdut.pp) {2.1 NaN 2.1 2.1}}] {*v(xdut.pp) holds the sample NaN*}
} -result {1 1}

test comp_post-50 {a raw file without v(avdd) fails} -body {
    fails [railed raw_no_avdd {v(avdd) {}}] {*holds no v(avdd)*}
} -result {1 1}

test comp_post-51 {a raw file without a port fails} -body {
    fails [railed raw_no_vbn {v(vbn) {}}] {*holds no v(vbn)*}
} -result {1 1}

test comp_post-52 {a raw file without a net inside the comparator fails} -body {
    fails [railed raw_no_net {v(xdut.op) {} v(xdut.pp) {}}] {*no net inside the comparator*}
} -result {1 1}

test comp_post-53 {a raw file of a complex plot fails} -body {
    set header "Title: * comp records\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 10\n"
    append header "No. Points: 4\nVariables:\n"
    foreach name {time v(avdd) v(ck) v(d) v(db) v(inn) v(inp) v(vbn) v(xdut.op) v(xdut.pp)} index {0 1 2 3 4 5 6 7 8 9} {
        append header "\t$index\t$name\tvoltage\n"
    }
    append header "Binary:\n"
    fails [railed raw_complex {} $header] {*one real plot*}
} -result {1 1}

test comp_post-54 {a raw file in ASCII fails} -body {
    fails [railed raw_ascii {} "Title: x\nFlags: real\nNo. Variables: 10\nNo. Points: 4\nValues:\n"] {*no 'Binary:' line*}
} -result {1 1}

cleanupTests
