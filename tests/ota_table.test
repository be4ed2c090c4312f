# ---------------------------------------------------------------------------
# ota_table.test -- size table of the OTA layouts against the schematics
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ota_table]
set work  [file join $root build tests ota_table]
source [file join $root layout sdm2_ota.tcl]

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

# The table that layout/CELL.tcl passes to ota::build.
proc table_of {cell} {
    set channel [open [file join $::root layout $cell.tcl]]
    set text [read $channel]
    close $channel
    if {![regexp "ota::build $cell \\S+ \\{(.*?)\\n\\}" $text -> table]} {
        error "layout/$cell.tcl has no ota::build table"
    }
    return $table
}

# Checks TABLE against cells/CELL.spice under ROOT. Returns "ok" or the error.
proc check {cell table {root ""}} {
    set ota::root [expr {$root eq "" ? $::root : $root}]
    set ota::cell $cell
    if {[catch {ota::check_schematic [ota::read_table $table]} message]} {
        return $message
    }
    return ok
}

# A copy of cells/sdm2_ota1.spice under build/ with each FROM TO replaced.
proc schematic {name args} {
    set channel [open [file join $::root cells sdm2_ota1.spice]]
    set text [read $channel]
    close $channel
    set folder [file join $::work $name]
    file mkdir [file join $folder cells]
    set channel [open [file join $folder cells sdm2_ota1.spice] w]
    puts -nonewline $channel [string map $args $text]
    close $channel
    return $folder
}

set table1 [table_of sdm2_ota1]

# ---------------------------------------------------------------------------
# the committed tables
# ---------------------------------------------------------------------------

foreach cell {sdm2_ota1 sdm2_ota2} {
    test ota_table-$cell "the table of $cell agrees with its schematic" -body {
        check $cell [table_of $cell]
    } -result ok
}

# ---------------------------------------------------------------------------
# disagreements
# ---------------------------------------------------------------------------

test ota_table-width-1 {a cascode width 5 nm off fails} -body {
    check sdm2_ota1 [string map {"cascode    20 " "cascode    20.005 "} $table1]
} -match glob -result {table group cascode has w 20.005, XMB2 in * has w 20}

test ota_table-width-2 {the schematic's width 5 nm off fails the other way} -body {
    set folder [schematic wider "XMT2   TAIL  IBIAS NT    AVDD  sg13_hv_pmos w=20u" \
                                "XMT2   TAIL  IBIAS NT    AVDD  sg13_hv_pmos w=20.005u"]
    check sdm2_ota1 $table1 $folder
} -match glob -result {table group cascode has w 20, XMT2 in * has w 20.005}

test ota_table-m-1 {a tail of another unit count fails} -body {
    check sdm2_ota1 [string map {"tail       -      -      8 " "tail       -      -      7 "} $table1]
} -match glob -result {table group tail has m 7, XMT1 in * has m 8}

test ota_table-device-1 {a device that the schematic lacks fails} -body {
    set folder [schematic gone "XM12   CMR" "XM13   CMR"]
    check sdm2_ota1 $table1 $folder
} -match glob -result {table group diode names XM12, which * lacks}

test ota_table-continued-1 {parameters on a continuation line are read} -body {
    set folder [schematic continued "XMT2   TAIL  IBIAS NT    AVDD  sg13_hv_pmos w=20u" \
                                    "XMT2   TAIL  IBIAS NT    AVDD  sg13_hv_pmos\n+ w=20u"]
    check sdm2_ota1 $table1 $folder
} -result ok

# ---------------------------------------------------------------------------
# broken input
# ---------------------------------------------------------------------------

test ota_table-missing-1 {a missing schematic fails} -body {
    check sdm2_ota1 $table1 [file join $work nowhere]
} -match glob -result {cannot read the schematic: *no such file}

test ota_table-garbled-1 {a garbled parameter in the schematic fails} -body {
    set folder [schematic garbled "XMB1   NB    VBP   AVDD  AVDD  sg13_hv_pmos w=10u" \
                                  "XMB1   NB    VBP   AVDD  AVDD  sg13_hv_pmos w=10q"]
    check sdm2_ota1 $table1 $folder
} -match glob -result {*w of XMB1: '10q' is not a number}

test ota_table-table-1 {an unknown group fails} -body {
    check sdm2_ota1 "$table1\n    extra 1 1 1 {XM1}"
} -result {table names an unknown group extra}

test ota_table-table-2 {a group named twice fails} -body {
    check sdm2_ota1 "$table1\n    tail - - 8 {XMT1 XMT2}"
} -result {table names group tail twice}

test ota_table-table-3 {a missing group fails} -body {
    check sdm2_ota1 [join [lsearch -all -inline -not [split $table1 \n] "*diode*"] \n]
} -result {table has no line for group diode}

test ota_table-table-4 {a column that the group does not use fails} -body {
    check sdm2_ota1 [string map {"tail       -      -      8 " "tail       5      -      8 "} $table1]
} -result {table tail gives w 5, which it does not use}

test ota_table-table-5 {a short line fails} -body {
    check sdm2_ota1 "$table1\n    tail 8"
} -result {table line 'tail 8' is not: group w l m {devices}}

file delete -force $work
cleanupTests
