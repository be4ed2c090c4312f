# ---------------------------------------------------------------------------
# loop_post.test -- loop bench post script on written tables
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests loop_post]
set post [file join $root benches loop_post.tcl]
source [file join $root tests cases loop tables.tcl]

file delete -force $work
file mkdir $work

# Runs the post script on a folder; returns the exit code, the figures as a
# dict and the message on stderr.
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
    return [list $code $figures $message]
}

proc figure {name args} {
    lassign [run [tables::write [file join $::work $name] {*}$args]] code figures message
    if {$code != 0} {
        error "post script failed: $message"
    }
    return $figures
}

proc failure {name args} {
    lassign [run [tables::write [file join $::work $name] {*}$args]] code figures message
    return [list $code $message]
}

# excursion just past and just inside the 300 mV of the row
test loop_post-1 {an excursion of 300.1 mV reads 300.100} -body {
    dict get [figure past -sp {12 0.3001}] s2_excursion_mv
} -result 300.100

test loop_post-2 {an excursion of 299.9 mV reads 299.900} -body {
    dict get [figure inside -sp {12 -0.2999}] s2_excursion_mv
} -result 299.900

# the larger of two unequal excursions, in both orders
test loop_post-3 {P node 250 mV, N node 120 mV: the P figure} -body {
    dict get [figure p_larger -sp {5 0.25} -sn {30 -0.12}] s2_excursion_mv
} -result 250.000

test loop_post-4 {P node 120 mV, N node 250 mV: the N figure} -body {
    dict get [figure n_larger -sp {5 0.12} -sn {30 -0.25}] s2_excursion_mv
} -result 250.000

# kicks of unequal size, in both orders
test loop_post-5 {kicks of 40 then 60 mV read 60 mV} -body {
    dict get [figure kick_rising -kick {10 0.04 20 0.06}] x2_kick_mv
} -result 60.000

test loop_post-6 {kicks of 60 then 40 mV read 60 mV} -body {
    dict get [figure kick_falling -kick {10 0.06 20 0.04}] x2_kick_mv
} -result 60.000

test loop_post-7 {no kick reads 0 mV} -body {
    dict get [figure no_kick] x2_kick_mv
} -result 0.000

# bitstream
# 39 whole periods follow a rising edge
test loop_post-8 {DOUT of 1, 1, -1 repeated has a mean of 1/3} -body {
    dict get [figure bits -bits {1 1 -1}] dout_mean
} -result 0.3333

# missing, garbled and disagreeing inputs
test loop_post-9 {a missing loop.txt fails} -body {
    set folder [file join $::work missing]
    file mkdir $folder
    lassign [run $folder] code figures message
    list $code [string match "*loop.txt is missing*" $message]
} -result {1 1}

test loop_post-10 {a garbled row fails} -body {
    lassign [failure garbled -garble 33] code message
    list $code [string match "*line 35*not a finite number*" $message]
} -result {1 1}

test loop_post-11 {a missing loop_ngspice.txt fails} -body {
    lassign [failure no_ngspice -ngspice none] code message
    list $code [string match "*loop_ngspice.txt is missing*" $message]
} -result {1 1}

test loop_post-12 {ngspice's excursion 20 uV off fails} -body {
    lassign [failure disagree -sp {12 0.2} -ngspice 0.20002] code message
    list $code [string match "*0.200000 V here and 0.200020 V from ngspice*" $message]
} -result {1 1}

test loop_post-13 {a table of 40 periods without CLK edges fails} -body {
    set folder [tables::write [file join $::work flat]]
    set channel [open [file join $folder loop.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $folder loop.txt] w]
    puts $channel [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        puts $channel [lreplace $line 1 1 0.0]
    }
    close $channel
    lassign [run $folder] code figures message
    list $code [string match "*rising CLK edges*" $message]
} -result {1 1}

cleanupTests
