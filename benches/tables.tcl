# ---------------------------------------------------------------------------
# tables.tcl -- reading the records of the post scripts
# ---------------------------------------------------------------------------

# The message starts with the name of the script that was run, such as
# noise_post for benches/noise_post.tcl.
proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# A decimal number as ngspice writes it; Tcl would also take 0x10 or 1_000.
proc finite {word} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        return 0
    }
    return [expr {abs($word) < 1e300}]
}

proc lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        fail "$path is empty"
    }
    return [split $text "\n"]
}

# ---------------------------------------------------------------------------
# tables of the run folder
# ---------------------------------------------------------------------------

# Rows of a two-column table under the header NAMES.
proc pairs {name names} {
    set lines [lines [file join $::folder $name]]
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

# Rows of a wrdata table under a header of names, one finite number a name.
# A complex vector takes two columns under one name. A table of fewer than
# LEAST rows fails.
proc table {name names {least 0}} {
    set lines [lines [file join $::folder $name]]
    set header [lindex $lines 0]
    if {[catch {list {*}$header} words] || $words ne $names} {
        fail "$name: the header should read '$names', not '[string trim $header]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $names]} {
            fail "$name line $number: [llength $names] numbers expected: '$line'"
        }
        foreach word $line {
            if {![finite $word]} {
                fail "$name line $number: '$word' is not a finite number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < $least} {
        fail "$name holds fewer than $least rows"
    }
    return $rows
}

# Times and bits of an sndr record: a "time bit" table of 8192 rows, each
# bit +1 or -1.
proc record {path} {
    set lines [lines $path]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time bit}} {
        fail "$path: the header should read 'time bit'"
    }
    set times  {}
    set bits   {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        lassign $words time bit
        if {[llength $words] != 2 || ![finite $time] || ![finite $bit]} {
            fail "$path line $number: two finite numbers expected: '$line'"
        }
        if {$bit != 1 && $bit != -1} {
            fail "$path line $number: the sample $bit is not +1 or -1"
        }
        lappend times $time
        lappend bits  $bit
    }
    if {[llength $bits] != 8192} {
        fail "$path holds [llength $bits] samples, not 8192"
    }
    return [list $times $bits]
}

# Vectors of a binary ngspice raw file of one real plot whose names match
# the regular expression PATTERN, as a dict from each name, such as
# v(xdut.pp), to its samples, in the file's order. Every sample read must be
# finite.
proc raw {path pattern} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set name [file tail $path]
    set mark [string first "Binary:\n" $data]
    if {$mark < 0} {
        fail "$name: no 'Binary:' line"
    }
    set count  {}
    set points {}
    set flags  {}
    set names  {}
    set listing 0
    foreach line [split [string range $data 0 [expr {$mark - 1}]] "\n"] {
        if {$listing && [regexp {^\s+(\d+)\s+(\S+)\s+\S+$} $line -> index vector]} {
            if {$index != [llength $names]} {
                fail "$name: vector $index is listed out of order"
            }
            lappend names $vector
            continue
        }
        set listing 0
        if {[regexp {^No\. Variables:\s*(\d+)$} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)$} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} continue
        if {$line eq "Variables:"} {
            set listing 1
        }
    }
    if {$count eq {} || $points eq {} || [string trim $flags] ne "real"} {
        fail "$name: a header of one real plot with its counts expected"
    }
    if {[llength $names] != $count || $count < 2 || $points < 2} {
        fail "$name: $count vectors of $points points announced, [llength $names] listed"
    }
    set body [string range $data [expr {$mark + 8}] end]
    if {[string length $body] != 8*$count*$points} {
        fail "$name: [string length $body] bytes of samples, [expr {8*$count*$points}] expected"
    }
    binary scan $body q* samples

    set vectors [dict create]
    set index 0
    foreach vector $names {
        if {[regexp -- $pattern $vector]} {
            set values {}
            for {set k $index} {$k < $count*$points} {incr k $count} {
                set value [lindex $samples $k]
                if {!($value == $value) || abs($value) >= 1e300} {
                    fail "$name: $vector holds the sample $value"
                }
                lappend values $value
            }
            dict set vectors $vector $values
        }
        incr index
    }
    return $vectors
}
