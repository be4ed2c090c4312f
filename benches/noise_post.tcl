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

proc fail {message} {
    puts stderr "noise_post: $message"
    exit 1
}

# A decimal number as ngspice writes it; Tcl would also take 0x10 or 1_000.
proc finite {word} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        return 0
    }
    return [expr {abs($word) < 1e300}]
}

proc lines {name} {
    set path [file join $::folder $name]
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        fail "$name is empty"
    }
    return [split $text "\n"]
}

# Values of "name = value" lines. Every line must read so, once a name.
proc values {name} {
    set result [dict create]
    set number 0
    foreach line [lines $name] {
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

# Rows of a two-column table under the header NAMES.
proc table {name names} {
    set lines [lines $name]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $names} {
        fail "$name: the header should read '$names'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![finite [lindex $words 0]] || ![finite [lindex $words 1]]} {
            fail "$name line $number: two finite numbers expected: '$line'"
        }
        lappend rows $words
    }
    return $rows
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
set rows [table noise_held.txt {time held}]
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
