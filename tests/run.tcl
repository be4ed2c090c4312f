# ---------------------------------------------------------------------------
# run.tcl -- runs every tcltest file and counts the results
# ---------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set report {}

# listed misses
array set misses {}
set missFile [file join $root tests misses]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set misses([lindex $line 0]) [lrange $line 1 end]
    }
    close $handle
}
set missesSeen {}

# one child tclsh a file
foreach file [lsort [glob -nocomplain -directory [file join $root tests] *.test]] {
    set name [file tail $file]
    set status [catch {exec tclsh $file 2>@1} output]
    set total ""
    set failures {}
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s f]} {
            set total [list $t $p $s $f]
        }
        # tcltest opens and closes each failure with a ==== line
        if {[regexp {^==== (\S+) .*FAILED} $line -> test] && $test ni $failures} {
            lappend failures $test
        }
    }
    if {$total eq ""} {
        puts "$name: no tcltest summary, counted as one failure"
        puts $output
        incr failed
        continue
    }
    lassign $total t p s f
    incr passed $p

    # a skipped test is not a pass
    if {$s > 0} {
        puts "$name: $s skipped, counted as failures"
        incr failed $s
    }
    foreach test $failures {
        if {[info exists misses($test)]} {
            lappend missesSeen $test
            lappend report "miss  $test  $misses($test)"
        } else {
            puts "$name: $test FAILED"
            incr failed
        }
    }
    if {[llength $failures] != $f} {
        puts "$name: $f failures counted but [llength $failures] named"
        incr failed
    }
}

# a listed miss that passes must leave the list
foreach test [array names misses] {
    if {$test ni $missesSeen} {
        puts "listed miss $test did not fail: take it off tests/misses"
        incr failed
    }
}

if {[llength $report]} {
    puts "listed misses:"
    foreach line $report { puts "  $line" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
