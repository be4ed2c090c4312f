# ---------------------------------------------------------------------------
# comp_table.test -- size table of the comparator layout
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The script draws as it is sourced, so only its procedures are taken, up to
# its size table, and the table is read from the rest.
set channel [open [file join $root layout sdm2_comp.tcl]]
set text [read $channel]
close $channel
set cut [string first "# sizes\n" $text]
if {$cut < 0 || ![regexp {comp::build \{(.*?)\n\}} [string range $text $cut end] -> table]} {
    error "layout/sdm2_comp.tcl has no size table after a sizes title"
}
set script [string range $text 0 $cut]
regsub {source \[file join[^\n]*sdm2_ota.tcl\]} $script "source [list [file join $root layout sdm2_ota.tcl]]" script
eval $script

proc check {table} {
    set ::ota::cell sdm2_comp
    if {[catch {ota::check_schematic [comp::read_table $table]} message]} {
        return $message
    }
    return ok
}

# TABLE with the line of GROUP replaced by LINE, or taken away when LINE is empty.
proc edit {group line} {
    set lines {}
    foreach old [split [string trim $::table] \n] {
        if {[lindex $old 0] eq $group} {
            if {$line ne ""} {
                lappend lines $line
            }
        } else {
            lappend lines $old
        }
    }
    return [join $lines \n]
}

test comp_table-1 {the committed table matches the schematic} -body {
    check $table
} -result ok

test comp_table-2 {a length that differs from the schematic fails} -body {
    check [edit input {input 4 0.5 4 {XM1 XM2}}]
} -match glob -result {table group input has l 0.5, XM1 in *sdm2_comp.spice has l 1}

test comp_table-3 {a count that differs from the schematic fails} -body {
    check [edit latch_n {latch_n 4 1 1 {XM3 XM4}}]
} -match glob -result {table group latch_n has m 1, XM3 in * has m 2}

test comp_table-4 {a device the schematic lacks fails} -body {
    check [edit tail {tail 4 0.45 4 {XM0 XM99}}]
} -match glob -result {table group tail names XM99, which * lacks}

test comp_table-5 {an unknown group fails} -body {
    check "$table\nspare 1 1 1 {XM0}"
} -result {table names an unknown group spare}

test comp_table-6 {a group given twice fails} -body {
    check "$table\ntail 4 0.45 4 {XM0}"
} -result {table names group tail twice}

test comp_table-7 {a missing group fails} -body {
    check [edit reset_x ""]
} -result {table has no line for group reset_x}

test comp_table-8 {a width that is no number fails} -body {
    check [edit nor_p {nor_p two 0.4 1 {XM15 XM16 XM19 XM20}}]
} -result {table nor_p w 'two' is not a number}

test comp_table-9 {a count under one fails} -body {
    check [edit buffer_n {buffer_n 1 0.45 0 {XM24 XM26}}]
} -result {table buffer_n m 0 is not a positive whole number}

test comp_table-10 {a line of four fields fails} -body {
    check [edit drive_n {drive_n 0.5 0.45 1}]
} -result {table line 'drive_n 0.5 0.45 1' is not: group w l m {devices}}

test comp_table-11 {a preamplifier width that differs from the schematic fails} -body {
    check [edit preamp_load {preamp_load 2 4 1 {XM30 XM31}}]
} -match glob -result {table group preamp_load has w 2, XM30 in *sdm2_comp.spice has w 1}

test comp_table-12 {a preamplifier pair count that differs from the schematic fails} -body {
    check [edit preamp_pair {preamp_pair 4 2 8 {XM28 XM29}}]
} -match glob -result {table group preamp_pair has m 8, XM28 in * has m 4}

cleanupTests
