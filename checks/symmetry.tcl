#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# symmetry.tcl -- mirror-image couplings of an extracted netlist
# ---------------------------------------------------------------------------

# tclsh checks/symmetry.tcl NETLIST PAIRS
#
# PAIRS holds one pair of mirror-image nets a line (OUTP OUTN), and # starts a
# comment. A net that no pair names is its own mirror image. Names are
# compared without case, as SPICE does.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root extract netlist.tcl]

namespace eval symmetry {
    variable floor 1e-15    ;# pairs whose larger coupling is under this are ignored
    variable limit 0.20     ;# largest mismatch, as a fraction of the larger
}

# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------

# Net -> mirror net, both ways, from the pair list at PATH. Every net it
# names must be one of NETS.
proc symmetry::pairs {path nets} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set mirror {}
    set number 0
    foreach line $lines {
        incr number
        regsub {#.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 2} {
            error "$path:$number: a line holds two nets, not '[string trim $line]'"
        }
        lassign [lmap word $words {string tolower $word}] a b
        if {$a eq $b} {
            error "$path:$number: $a is paired with itself"
        }
        foreach net [list $a $b] word $words {
            if {$net ni $nets} {
                error "$path:$number: the netlist has no net $word"
            }
            if {[dict exists $mirror $net]} {
                error "$path:$number: $word is already paired"
            }
        }
        dict set mirror $a $b
        dict set mirror $b $a
    }
    if {![dict size $mirror]} {
        error "$path: no pairs"
    }
    return $mirror
}

# ---------------------------------------------------------------------------
# check
# ---------------------------------------------------------------------------

# Compares every coupling with its mirror image. Returns a list of rows
# {a b larger a' b' smaller mismatch}, largest mismatch first and then
# largest coupling, for the pairs whose larger coupling reaches the floor.
proc symmetry::compare {netlist mirror} {
    variable floor
    set couplings [netlist::couplings $netlist]
    set rows {}
    set seen {}
    dict for {a partners} $couplings {
        dict for {b value} $partners {
            set key [lsort [list $a $b]]
            set image [lsort [list [image $mirror $a] [image $mirror $b]]]
            if {$key eq $image || [dict exists $seen $key]} continue
            dict set seen $key 1
            dict set seen $image 1
            lassign $image c d
            set other 0.0
            if {[dict exists $couplings $c $d]} {
                set other [dict get $couplings $c $d]
            }
            set larger [expr {max($value, $other)}]
            if {$larger < $floor} continue
            set smaller [expr {min($value, $other)}]
            if {$value >= $other} {
                set first $key
                set second $image
            } else {
                set first $image
                set second $key
            }
            lappend rows [list {*}$first $larger {*}$second $smaller \
                              [expr {($larger - $smaller) / $larger}]]
        }
    }
    return [lsort -real -decreasing -index 6 [lsort -real -decreasing -index 2 $rows]]
}

proc symmetry::image {mirror net} {
    if {[dict exists $mirror $net]} {
        return [dict get $mirror $net]
    }
    return $net
}

# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

proc symmetry::main {arguments} {
    variable limit
    if {[llength $arguments] != 2} {
        error "usage: tclsh checks/symmetry.tcl NETLIST PAIRS"
    }
    lassign $arguments path list
    set netlist [netlist::read $path]
    if {![llength [dict get $netlist caps]]} {
        error "$path holds no capacitors"
    }
    set mirror [pairs $list [netlist::nets $netlist]]
    set rows [compare $netlist $mirror]

    set spell [dict get $netlist spelling]
    dict set spell 0 0
    set failed 0
    puts [format "%-28s %10s   %-28s %10s %9s" coupling fF mirror fF mismatch]
    foreach row $rows {
        lassign $row a b larger c d smaller mismatch
        set verdict ok
        if {$mismatch > $limit} {
            set verdict FAIL
            incr failed
        }
        puts [format "%-28s %10.3f   %-28s %10.3f %7.1f %%  %s" \
                  "[dict get $spell $a]-[dict get $spell $b]" [expr {$larger * 1e15}] \
                  "[dict get $spell $c]-[dict get $spell $d]" [expr {$smaller * 1e15}] \
                  [expr {$mismatch * 100}] $verdict]
    }
    if {[llength $rows]} {
        lassign [lindex $rows 0] a b larger c d smaller mismatch
        puts [format "worst: %s-%s %.3f fF against %s-%s %.3f fF, %.1f %% off" \
                  [dict get $spell $a] [dict get $spell $b] [expr {$larger * 1e15}] \
                  [dict get $spell $c] [dict get $spell $d] [expr {$smaller * 1e15}] \
                  [expr {$mismatch * 100}]]
    } else {
        puts "worst: none, no coupling of a mirror pair reaches 1 fF"
    }
    puts [format "symmetry: %d pairs of 1 fF or more compared, %d past %g %%" \
              [llength $rows] $failed [expr {$limit * 100}]]
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {symmetry::main $argv} status]} {
        puts stderr "symmetry: $status"
        exit 1
    }
    exit $status
}
