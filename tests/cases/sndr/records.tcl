# ---------------------------------------------------------------------------
# records.tcl -- record files for the SNDR reader
# ---------------------------------------------------------------------------

# records::case NAME FOLDER SAMPLES writes FOLDER/NAME.txt in the layout
# that sndr::read_record reads, from SAMPLES (8192 values) with the fault
# that NAME names, and returns its path. Values are written with 17
# significant digits, so the file holds the samples exactly.

namespace eval records {
    variable faulty 100     ;# index of the line that a fault is put on
}

proc records::lines {samples} {
    set lines {}
    set index 0
    foreach sample $samples {
        lappend lines [format "%d %.17g" $index $sample]
        incr index
    }
    return $lines
}

proc records::case {name folder samples} {
    variable faulty
    set header "n dout"
    set lines  [lines $samples]
    switch -- $name {
        good {}
        exponent {
            set lines [lmap line $lines {
                lassign $line index value
                format "  %.6e  %.17g" $index $value
            }]
            set header " n  dout"
        }
        crlf {
            set lines  [lmap line $lines {string cat $line \r}]
            set header "n dout\r"
        }
        short         { set lines [lrange $lines 0 end-1] }
        long          { lappend lines "8192 0.0" }
        headeronly    { set lines {} }
        empty         {}
        blank         { set header "  " ; set lines {"" "   " ""} }
        header        { set header "n v(dout)" }
        noheader      { set header [lindex $lines 0] ; set lines [lrange $lines 1 end] }
        missing       { set lines [lreplace $lines $faulty $faulty] }
        repeated      { set lines [linsert $lines $faulty [lindex $lines $faulty]] }
        swapped       {
            set next [expr {$faulty + 1}]
            set lines [lreplace $lines $faulty $next [lindex $lines $next] [lindex $lines $faulty]]
        }
        threewords    { lset lines $faulty "$faulty 0.5 0.25" }
        oneword       { lset lines $faulty "$faulty" }
        badvalue      { lset lines $faulty "$faulty 0.5x" }
        hexvalue      { lset lines $faulty "$faulty 0x10" }
        fraction      { lset lines $faulty "$faulty.5 0.5" }
        blankline     { set lines [linsert $lines $faulty ""] }
        nan           { lset lines $faulty "$faulty nan" }
        inf           { lset lines $faulty "$faulty -inf" }
        overflow      { lset lines $faulty "$faulty 1e400" }
        default       { error "no record case $name" }
    }
    set path [file join $folder $name.txt]
    set channel [open $path w]
    fconfigure $channel -translation lf
    if {$name ne "empty"} {
        puts $channel $header
        foreach line $lines {
            puts $channel $line
        }
    }
    close $channel
    return $path
}
