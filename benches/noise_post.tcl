#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# noise_post.tcl -- figures of the noise bench
# ---------------------------------------------------------------------------
#
# Run as `tclsh benches/noise_post.tcl` with SIGNOFF_DIR set to the run's
# folder. The deck writes noise_sizes.txt (sig_n_uv and its parts, as
# "name = value") and noise_held.txt (time and the differential voltage
# held on Cs1, one row a period).
#
# The input is DC, so the held value less its mean is the noise of the two
# sources. Its variance is expected to be 2 sig_n^2, and trnoise_error_db is
# the magnitude of their ratio in dB. trnoise_ratio gives the ratio itself.

set least 2048

# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] tables.tcl]

# Values of "name = value" lines. Every line must read so, once a name.
proc values {name} {
    set result [dict create]
    set number 0
    foreach line [lines [file join $::folder $name]] {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] || ![finite $value]} {
            fail "$name line $number: 'name = number' expected: '$line'"
        }
        if {[dict exists $result $key]} {
            fail "$name line $number: $key stands twice"
        }
        dict set result $key $value
    }
    return $result
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

# size of the sources
set sizes [values noise_sizes.txt]
if {![dict exists $sizes sig_n_uv]} {
    fail "noise_sizes.txt holds no sig_n_uv"
}
set sigma [expr {[dict get $sizes sig_n_uv]*1e-6}]
if {$sigma <= 0} {
    fail "noise_sizes.txt: sig_n_uv is [dict get $sizes sig_n_uv], not positive"
}

# held values, one a period
set rows [pairs noise_held.txt {time held}]
set count [llength $rows]
if {$count < $least} {
    fail "noise_held.txt holds $count samples, fewer than $least"
}
set times  [lmap row $rows {lindex $row 0}]
set values [lmap row $rows {lindex $row 1}]
set period [expr {([lindex $times end] - [lindex $times 0])/($count - 1.0)}]
if {$period <= 0} {
    fail "noise_held.txt: the times do not rise"
}
for {set k 1} {$k < $count} {incr k} {
    set step [expr {[lindex $times $k] - [lindex $times [expr {$k - 1}]]}]
    if {abs($step - $period) > 1e-3*$period} {
        fail "noise_held.txt: the sample spacing at row [expr {$k + 1}] is $step s, not $period s"
    }
}

# variance about the mean
set sum 0.0
foreach value $values {
    set sum [expr {$sum + $value}]
}
set mean [expr {$sum/$count}]
set squares 0.0
foreach value $values {
    set squares [expr {$squares + ($value - $mean)**2}]
}
if {[tcl::mathfunc::min {*}$values] == [tcl::mathfunc::max {*}$values]} {
    fail "noise_held.txt: the held values do not vary"
}
set variance [expr {$squares/($count - 1)}]
set ratio [expr {$variance/(2*$sigma**2)}]

puts [format "trnoise_error_db = %.4f" [expr {abs(10*log10($ratio))}]]
puts [format "trnoise_ratio = %.5f" $ratio]
puts [format "held_mean_uv = %.3f" [expr {$mean*1e6}]]
puts [format "held_samples = %d" $count]
