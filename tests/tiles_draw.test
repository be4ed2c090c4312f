# ---------------------------------------------------------------------------
# tiles_draw.test -- draw every generator in Magic and check the result
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tests cases tiles draw.tcl]
set out [file join $root build tiles-test]

# ---------------------------------------------------------------------------
# two Magic runs
# ---------------------------------------------------------------------------

# Draw the samples into FOLDER and return {cell {pins .. bbox .. drc ..}}.
# A missing Magic or kit is an error, which fails every test below.
proc draw {folder} {
    global env root script
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} {
        error "no Magic startup file at $rc"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    file delete -force $folder
    file mkdir $folder
    set env(TILES_ROOT) $root
    set env(TILES_OUT) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script 2>@1} log]
    cd $here
    set results {}
    foreach line [split $log \n] {
        if {[string match "RESULT *" $line]} {
            dict set results [lindex $line 1] [lrange $line 2 end]
        }
        if {[string match "PLACED *" $line]} {
            dict set results placed [lrange $line 1 end]
        }
    }
    if {[dict size $results] != 8} {
        error "Magic drew [dict size $results] of 7 samples and the placement:\n$log"
    }
    return $results
}

# A failed run fails this test and ends the file, so nothing is skipped
# quietly.
set status [catch {
    set first  [draw [file join $out first]]
    set second [draw [file join $out second]]
} message]
test tiles_draw-magic-1 {Magic draws every sample twice} -body {
    if {$status} {error $message}
    list [dict size $first] [dict size $second]
} -result {8 8}
if {$status} {
    cleanupTests
    return
}

proc sample {cell key} {
    global first
    return [dict get $first $cell $key]
}

proc read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# ---------------------------------------------------------------------------
# pins
# ---------------------------------------------------------------------------

set expected {
    td_nmos {D G S B}
    td_pmos {D G S B}
    td_cmim {PLUS MINUS}
    td_rppd {A B}
    td_pair {GA GB DA DB S B}
    td_mirr {G CG S B D_in D_out}
    td_ring {VSS VDD}
}

set index 0
dict for {cell names} $expected {
    test tiles_draw-pins-[incr index] "$cell returns its pins" -body {
        dict keys [sample $cell pins]
    } -result $names
}

set index 0
dict for {cell names} $expected {
    test tiles_draw-landing-[incr index] "$cell pins are metal1 or metal2 inside the cell and take a via" -body {
        lassign [sample $cell bbox] bx1 by1 bx2 by2
        set bad {}
        dict for {pin box} [sample $cell pins] {
            lassign $box layer x1 y1 x2 y2
            set small [expr {min($x2 - $x1, $y2 - $y1)}]
            set large [expr {max($x2 - $x1, $y2 - $y1)}]
            if {$layer ni {metal1 metal2} || $small < 0.21 || $large < 0.29
                    || $x1 < $bx1 || $y1 < $by1 || $x2 > $bx2 || $y2 > $by2} {
                lappend bad $pin $box
            }
        }
        set bad
    } -result {}
}

set index 0
dict for {cell names} $expected {
    test tiles_draw-origin-[incr index] "$cell has its lower left corner at 0 0" -body {
        lrange [sample $cell bbox] 0 1
    } -result {0 0}
}

# ---------------------------------------------------------------------------
# Magic DRC and determinism
# ---------------------------------------------------------------------------

set index 0
dict for {cell names} $expected {
    test tiles_draw-drc-[incr index] "$cell is clean in Magic's DRC" -body {
        sample $cell drc
    } -result 0
}

set index 0
dict for {cell names} $expected {
    test tiles_draw-repeat-[incr index] "$cell writes the same GDS twice" -body {
        set a [read_bytes [file join $out first $cell.gds]]
        set b [read_bytes [file join $out second $cell.gds]]
        list [expr {[string length $a] > 0}] [string equal $a $b] \
             [string equal [dict get $first $cell] [dict get $second $cell]]
    } -result {1 1 1}
}

test tiles_draw-extblock-1 {rppd gets EXTBlock in its GDS} -body {
    set data [read_bytes [file join $out first td_rppd.gds]]
    # LAYER record 111 followed by DATATYPE record 0
    expr {[string first [binary format SSSSSS 6 0x0D02 111 6 0x0E02 0] $data] >= 0}
} -result 1

# ---------------------------------------------------------------------------
# placement and routing helpers
# ---------------------------------------------------------------------------

test tiles_draw-place-1 {placed pins are the cell's pins moved by the offset} -body {
    set moved {}
    dict for {pin box} [sample td_nmos pins] {
        lassign $box layer x1 y1 x2 y2
        dict set moved $pin [list $layer [expr {$x1 + 10}] [expr {$y1 + 5}] [expr {$x2 + 10}] [expr {$y2 + 5}]]
    }
    set bad {}
    dict for {pin box} [sample placed pins] {
        foreach a $box b [dict get $moved $pin] {
            if {$a ne $b && abs($a - $b) > 1e-9} {lappend bad $pin}
        }
    }
    lsort -unique $bad
} -result {}

test tiles_draw-place-2 {the instance sits with its lower left corner at the offset} -body {
    lrange [sample placed bbox] 0 1
} -result {10 5}

test tiles_draw-place-3 {wire and via stacks are clean in Magic's DRC} -body {
    sample placed drc
} -result 0

cleanupTests
