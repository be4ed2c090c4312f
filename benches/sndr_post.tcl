#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sndr_post.tcl -- figures of the sndr bench
# ---------------------------------------------------------------------------
#
# Run as `tclsh benches/sndr_post.tcl` with SIGNOFF_DIR set to the run's
# folder. The deck writes sndr_record.txt (time and bit, one row a period)
# and sndr_spectrum.txt (ngspice's fft of the same record under the periodic
# Hann window, frequency and magnitude). The clock is the record's own
# sample spacing, so the bins follow the clock that the deck ran at.

source [file join [file dirname [file normalize [info script]]] tables.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] model sndr.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

# record and its clock
lassign [record [file join $folder sndr_record.txt]] times bits
set period [expr {([lindex $times end] - [lindex $times 0])/8191.0}]
if {$period <= 0} {
    fail "sndr_record.txt: the times do not rise"
}
for {set k 1} {$k < 8192} {incr k} {
    set step [expr {[lindex $times $k] - [lindex $times [expr {$k - 1}]]}]
    if {abs($step - $period) > 1e-3*$period} {
        fail "sndr_record.txt: the sample spacing at row [expr {$k + 1}] is $step s, not $period s"
    }
}
set fs [expr {1.0/$period}]

# the same record through ngspice's fft
set spectrum [pairs sndr_spectrum.txt {frequency mag(windowed)}]
if {[llength $spectrum] != 4097} {
    fail "sndr_spectrum.txt holds [llength $spectrum] bins, not 4097"
}
set magnitudes [lmap row $spectrum {lindex $row 1}]

if {[catch {sndr::of_record $bits $fs} own]} {
    fail "record: $own"
}
if {[catch {sndr::of_spectrum $magnitudes $fs} theirs]} {
    fail "ngspice spectrum: $theirs"
}

puts [format "fclk_mhz = %.6f" [expr {$fs/1e6}]]
puts [format "tone_bin = %d" [sndr::tone_bin $fs]]
puts [format "edge_bin = %d" [sndr::edge_bin $fs]]
puts [format "sndr_db = %.3f" $own]
puts [format "sndr_ngspice_db = %.3f" $theirs]
puts [format "fft_gap_db = %.4f" [expr {abs($own - $theirs)}]]
