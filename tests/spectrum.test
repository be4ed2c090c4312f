# ---------------------------------------------------------------------------
# spectrum.test -- spectrum plot of sndr records
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set work   [file join $root build tests spectrum]
set script [file join $root model spectrum.tcl]
source [file join $root model loop.tcl]

file delete -force $work
file mkdir $work

# A record as the sndr bench writes it, one row a period from 256 periods on.
proc record {name bits {fs 1.024e6}} {
    set path [file join $::work $name.txt]
    set channel [open $path w]
    puts $channel "time bit"
    set k 0
    foreach bit $bits {
        puts $channel [format "%.12e %.12e" [expr {(256 + $k) / $fs}] $bit]
        incr k
    }
    close $channel
    return $path
}

# The record with line NUMBER (the header is line 1) replaced by TEXT, or
# dropped where TEXT is empty.
proc spoil {name bits number text} {
    set path [record $name $bits]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {$text eq ""} {
        set lines [lreplace $lines $number-1 $number-1]
    } else {
        lset lines $number-1 $text
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Runs the script on RECORD and returns its exit code, the "name = value"
# lines of stdout, stderr and the SVG that it wrote, if any.
proc plot {record args} {
    set svg    [file rootname $record].svg
    set errors [file join $::work stderr.txt]
    file delete $svg
    set code 0
    if {[catch {exec [info nameofexecutable] $::script $record 1.024e6 $svg {*}$args 2> $errors} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set text ""
    if {[file exists $svg]} {
        set channel [open $svg]
        set text [read $channel]
        close $channel
    }
    return [dict create code $code figures $figures message $message svg $text]
}

proc figure {result name} {
    dict get [dict get $result figures] $name
}

proc fails {record pattern} {
    set result [plot $record]
    list [dict get $result code] [string match $pattern [dict get $result message]]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# +-1 square wave of period 8192/BIN samples, half high and half low
proc square {bin} {
    set period [expr {8192 / $bin}]
    set bits {}
    for {set n 0} {$n < 8192} {incr n} {
        lappend bits [expr {$n % $period < $period / 2 ? 1 : -1}]
    }
    return $bits
}

set bits [lindex [loop::run 0.25 0.5 1] 0]
set sndr [sndr::of_record $bits 1.024e6]
set loop [plot [record loop $bits] "ideal loop <c2 = 0.25> & -6 dBFS"]
set grid {0 -20 -40 -60 -80 -100 -120 -140 -160}

# ---------------------------------------------------------------------------
# levels
# ---------------------------------------------------------------------------

# A tone of amplitude 0.5 is 20 log10(0.5) = -6.02 dBFS.
test spectrum-1 {the ideal loop at -6 dBFS prints a tone peak of -6 dBFS} -body {
    list [dict get $loop code] [near [figure $loop peak_dbfs] -6.02 0.1] [figure $loop peak_hz]
} -result {0 ok 1000.0}

test spectrum-2 {the SVG labels the same tone peak} -body {
    regexp {>peak (\S+) dBFS at 1000 Hz<} [dict get $loop svg] -> label
    near $label -6.02 0.1
} -result ok

test spectrum-3 {the SVG labels the SNDR of sndr::of_record} -body {
    list [string match "*>SNDR [format %.2f $sndr] dB<*" [dict get $loop svg]] \
        [figure $loop sndr_db] [figure $loop tone_bin] [figure $loop edge_bin]
} -result [list 1 [format %.3f $sndr] 8 32]

# The fundamental of a +-1 square wave is 4/pi, 20 log10(4/pi) = +2.10 dBFS.
# Sampled at 1024 points a period it is 4/(1024 sin(pi/1024)), 2e-6 more.
test spectrum-4 {a square wave on bin 8 peaks at +2.10 dBFS} -body {
    set result [plot [record square [square 8]]]
    list [dict get $result code] [near [figure $result peak_dbfs] 2.10 0.005]
} -result {0 ok}

# ---------------------------------------------------------------------------
# drawing
# ---------------------------------------------------------------------------

test spectrum-5 {the SVG holds the title, the axis labels and the level grid} -body {
    set svg [dict get $loop svg]
    set levels [lmap {- level} [regexp -all -inline {text-anchor="end" fill="black">(-?\d+)<} $svg] {set level}]
    list [string match {*>ideal loop &lt;c2 = 0.25&gt; &amp; -6 dBFS<*} $svg] \
        [string match {*>Frequency (Hz)<*} $svg] [string match {*>Magnitude (dBFS)<*} $svg] $levels
} -result [list 1 1 1 $grid]

# The x axis runs over 800 pixels from 125 Hz (bin 1) to 512 kHz, and 4 kHz
# is 5 of its 12 octaves in.
test spectrum-6 {the band edge is a dashed line at 4 kHz} -body {
    regexp {<line x1="([0-9.]+)"[^>]*stroke-dasharray} [dict get $loop svg] -> px
    list $px [expr {80 + 800 * 5 / 12.0}]
} -result {413.3 413.3333333333333}

test spectrum-7 {the trace runs from bin 1 to N/2 in fewer than 850 points} -body {
    regexp {<polyline points="([^"]*)"} [dict get $loop svg] -> points
    set points [split $points " "]
    list [lindex [split [lindex $points 0] ,] 0] [lindex [split [lindex $points end] ,] 0] \
        [expr {[llength $points] > 32 && [llength $points] < 850}]
} -result {80.0 880.0 1}

# ---------------------------------------------------------------------------
# records that must fail
# ---------------------------------------------------------------------------

test spectrum-8 {a missing record fails} -body {
    fails [file join $work nothing.txt] {*nothing.txt is missing*}
} -result {1 1}

test spectrum-9 {a record of 8191 rows fails} -body {
    fails [spoil short $bits 8193 ""] {*8191 samples, not 8192*}
} -result {1 1}

test spectrum-10 {a sample of 0.5 fails} -body {
    fails [spoil half $bits 7 "1.0e-3 0.5"] {* line 7: the sample 0.5 is not +1 or -1*}
} -result {1 1}

test spectrum-11 {a non-finite sample fails} -body {
    fails [spoil nan $bits 7 "1.0e-3 nan"] {* line 7: two finite numbers expected: '1.0e-3 nan'*}
} -result {1 1}

test spectrum-12 {a line of one word fails} -body {
    fails [spoil garbled $bits 7 "1.0e-3"] {* line 7: two finite numbers expected: '1.0e-3'*}
} -result {1 1}

test spectrum-13 {a record under another header fails} -body {
    fails [spoil header $bits 1 "n dout"] {*the header should read 'time bit'*}
} -result {1 1}

test spectrum-14 {a tone off its bin fails, with the plot still written} -body {
    set result [plot [record off_bin [square 12]]]
    list [dict get $result code] [string match {*tone off bin 8*} [dict get $result message]] \
        [string match {*>SNDR not computed (tone off bin 8*} [dict get $result svg]]
} -result {1 1 1}

test spectrum-15 {a call without an output file fails} -body {
    set code [catch {exec [info nameofexecutable] $script [file join $work loop.txt] 1.024e6 2>@1} message]
    list $code [string match {*usage:*} $message]
} -result {1 1}

cleanupTests
