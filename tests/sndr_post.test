# ---------------------------------------------------------------------------
# sndr_post.test -- sndr bench post script on records of the ideal loop
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests sndr_post]
set post [file join $root benches sndr_post.tcl]
source [file join $root model loop.tcl]

file delete -force $work
file mkdir $work

# Writes a record and a spectrum as the deck writes them: one row a period
# from 256 periods on, and N/2 + 1 magnitudes scaled as ngspice's fft (2/N,
# 1/N at DC). SCALE multiplies the noise bins of the spectrum only.
proc case {name bits {fs 1.024e6} {scale 1.0}} {
    set folder [file join $::work $name]
    file mkdir $folder
    set period [expr {1.0/$fs}]
    set channel [open [file join $folder sndr_record.txt] w]
    puts $channel "time bit"
    set k 0
    foreach bit $bits {
        puts $channel [format "%.12e %.12e" [expr {(256 + $k)*$period}] $bit]
        incr k
    }
    close $channel
    set magnitudes [sndr::spectrum $bits]
    set tone [sndr::tone_bin $fs]
    set channel [open [file join $folder sndr_spectrum.txt] w]
    puts $channel "frequency mag(windowed)"
    set k 0
    foreach magnitude $magnitudes {
        set factor [expr {$k == 0 ? 1.0/8192 : 2.0/8192}]
        if {abs($k - $tone) > 1} {
            set factor [expr {$factor*$scale}]
        }
        puts $channel [format "%.12e %.12e" [expr {$k*$fs/8192}] [expr {$magnitude*$factor}]]
        incr k
    }
    close $channel
    return $folder
}

proc run {folder} {
    set errors [file join $::work stderr.txt]
    set code 0
    if {[catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] $::post 2> $errors} output options]} {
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
    return [dict create code $code figures $figures message $message]
}

proc figure {result name} {
    dict get [dict get $result figures] $name
}

proc fails {folder pattern} {
    set result [run $folder]
    list [dict get $result code] [string match $pattern [dict get $result message]]
}

set bits [lindex [loop::run 0.25 0.5 1] 0]
set expected [sndr::of_record $bits 1.024e6]

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

test sndr_post-1 {the ideal loop's record reads its SNDR, with no gap to the same spectrum} -body {
    set result [run [case base $bits]]
    list [dict get $result code] [figure $result sndr_db] [figure $result fft_gap_db] \
        [figure $result tone_bin] [figure $result edge_bin] [figure $result fclk_mhz]
} -result [list 0 [format %.3f $expected] 0.0000 8 32 1.024000]

# Noise bins of the second spectrum raised by a factor f lower its SNDR by
# 20 log10 f: 0.11 dB for f = 10^(0.11/20).
test sndr_post-2 {a spectrum 0.11 dB worse reads a gap of 0.11 dB} -body {
    figure [run [case worse $bits 1.024e6 [expr {pow(10, 0.11/20)}]]] fft_gap_db
} -result 0.1100

test sndr_post-3 {a spectrum 0.11 dB better reads the same gap} -body {
    figure [run [case better $bits 1.024e6 [expr {pow(10, -0.11/20)}]]] fft_gap_db
} -result 0.1100

test sndr_post-4 {a gap just under 0.1 dB reads 0.09 dB} -body {
    figure [run [case near $bits 1.024e6 [expr {pow(10, 0.09/20)}]]] fft_gap_db
} -result 0.0900

test sndr_post-5 {a record at 819.2 kHz has its tone on bin 10 and its edge on bin 40} -body {
    set square {}
    for {set n 0} {$n < 8192} {incr n} {
        lappend square [expr {sin(2*3.141592653589793*10*$n/8192.0) >= 0 ? 1 : -1}]
    }
    set result [run [case slow $square 819.2e3]]
    list [dict get $result code] [figure $result tone_bin] [figure $result edge_bin] [figure $result fclk_mhz]
} -result {0 10 40 0.819200}

# ---------------------------------------------------------------------------
# records that must fail
# ---------------------------------------------------------------------------

test sndr_post-6 {a missing record fails} -body {
    set folder [case no_record $bits]
    file delete [file join $folder sndr_record.txt]
    fails $folder {*sndr_record.txt is missing*}
} -result {1 1}

test sndr_post-7 {a missing spectrum fails} -body {
    set folder [case no_spectrum $bits]
    file delete [file join $folder sndr_spectrum.txt]
    fails $folder {*sndr_spectrum.txt is missing*}
} -result {1 1}

test sndr_post-8 {a record of 8191 samples fails} -body {
    set folder [case short $bits]
    set path [file join $folder sndr_record.txt]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    fails $folder {*8191 samples, not 8192*}
} -result {1 1}

test sndr_post-9 {a sample other than +1 or -1 fails} -body {
    fails [case half [lreplace $bits 5 5 0.5]] {*the sample 5.000000000000e-01 is not +1 or -1*}
} -result {1 1}

test sndr_post-10 {a non-finite sample fails} -body {
    set folder [case nan $bits]
    set channel [open [file join $folder sndr_record.txt] a]
    puts $channel "1e-2 nan"
    close $channel
    fails $folder {*two finite numbers expected*}
} -result {1 1}

test sndr_post-11 {uneven sample spacing fails} -body {
    set folder [case uneven $bits]
    set path [file join $folder sndr_record.txt]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lset lines 100 [lreplace [lindex $lines 100] 0 0 [expr {[lindex $lines 100 0] + 1e-7}]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    fails $folder {*sample spacing at row*}
} -result {1 1}

test sndr_post-12 {a spectrum under another header fails} -body {
    set folder [case header $bits]
    set path [file join $folder sndr_spectrum.txt]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {mag(windowed) mag(x)} $text]
    close $channel
    fails $folder {*the header should read*}
} -result {1 1}

test sndr_post-13 {a tone off its bin fails} -body {
    set square {}
    for {set n 0} {$n < 8192} {incr n} {
        lappend square [expr {sin(2*3.141592653589793*12*$n/8192.0) >= 0 ? 1 : -1}]
    }
    fails [case off_bin $square] {*tone off bin 8*}
} -result {1 1}

test sndr_post-14 {a run folder that is not set fails} -body {
    set code [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] $post 2>@1} message]
    list $code [string match {*SIGNOFF_DIR is not set*} $message]
} -result {1 1}

cleanupTests
