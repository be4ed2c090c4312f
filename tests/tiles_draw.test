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

# Keys of the results that one run must print: the generator samples, the
# dogbone rows, the bus nodes and devices of the mirrors and both
# placements.
set keys {
    td_nmos td_pmos td_cmim td_rppd td_pair td_mirr td_mshd td_msh0 td_ring
    td_dog1 td_dog2 td_dog3 buses devices placed flipped
}

# Draw the samples into FOLDER and return {key {...}}.  A missing Magic or
# kit is an error, which fails every test below.
proc draw {folder} {
    global env root script keys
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
        switch -glob -- $line {
            "RESULT *" - "ROW *" {
                dict set results [lindex $line 1] [lrange $line 2 end]
            }
            "BUSES *" {
                dict set results buses [lindex $line 1] [lindex $line 2]
            }
            "DEVICES *" {
                dict set results devices [lindex $line 1] [lindex $line 2]
            }
            "PLACED *" {
                dict set results placed [lrange $line 1 end]
            }
            "FLIPPED *" {
                dict set results flipped [lrange $line 1 end]
            }
        }
    }
    set missing {}
    foreach key $keys {
        if {![dict exists $results $key]} {lappend missing $key}
    }
    if {[llength $missing] || [dict size $results] != [llength $keys]} {
        error "Magic printed [dict size $results] of [llength $keys] results, missing [join $missing {, }]:\n$log"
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
} -result [list [llength $keys] [llength $keys]]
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
    td_mshd {G CG S B D_in D_outp D_outn}
    td_msh0 {G CG S B D_a D_b}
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

# The returned boxes are the ones that Magic holds for the labels.
proc mismatched {pins labels} {
    set bad {}
    dict for {pin box} $pins {
        set label [expr {[dict exists $labels $pin] ? [dict get $labels $pin] : {}}]
        if {[llength $label] != 4} {
            lappend bad $pin
            continue
        }
        foreach a [lrange $box 1 end] b $label {
            if {abs($a - $b) > 1e-6} {
                lappend bad $pin
                break
            }
        }
    }
    return $bad
}

set index 0
dict for {cell names} $expected {
    test tiles_draw-labels-[incr index] "$cell returns the boxes of its labels" -body {
        mismatched [sample $cell pins] [sample $cell labels]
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

# ---------------------------------------------------------------------------
# mirror shields
# ---------------------------------------------------------------------------

test tiles_draw-shield-1 {an S shield lies below every drain bus of a shielded mirror} -body {
    dict get $first buses td_mshd
} -result {S G CG S D_in S D_outp S D_outn}

test tiles_draw-shield-2 {an S shield lies below every drain bus without dummies too} -body {
    dict get $first buses td_msh0
} -result {S G CG S D_a S D_b}

test tiles_draw-shield-3 {a mirror without shields keeps its buses} -body {
    dict get $first buses td_mirr
} -result {S G CG D_in D_out}

# Devices of a mirror sample by kind: dummies (every terminal on B), units
# (drain and source on named nets) and any other.
proc device_kinds {cell} {
    global first
    set kinds {dummy 0 unit 0 other 0}
    dict for {nets count} [dict get $first devices $cell] {
        lassign $nets drain gate source bulk
        if {$nets eq {B B B B}} {
            dict incr kinds dummy $count
        } elseif {$bulk eq "B" && [regexp {^(S|D_\w+|a_\d+_\d+#)$} $drain]
                && [regexp {^(G|CG)$} $gate] && [regexp {^(S|D_\w+|a_\d+_\d+#)$} $source]} {
            dict incr kinds unit $count
        } else {
            dict incr kinds other $count
        }
    }
    return $kinds
}

test tiles_draw-shield-4 {dummies of a shielded mirror stay on B, like those of the plain one} -body {
    list [device_kinds td_mirr] [device_kinds td_mshd] [device_kinds td_msh0]
} -result {{dummy 8 unit 12 other 0} {dummy 8 unit 20 other 0} {dummy 0 unit 12 other 0}}

test tiles_draw-shield-5 {shielded mirror pins keep the order and layers of the plain one} -body {
    set result {}
    dict for {pin box} [sample td_mshd pins] {lappend result $pin [lindex $box 0]}
    set result
} -result {G metal2 CG metal2 S metal2 B metal1 D_in metal2 D_outp metal2 D_outn metal2}

# ---------------------------------------------------------------------------
# dogbone rows
# ---------------------------------------------------------------------------

set index 0
foreach {cell what} {
    td_dog1 {nmos row of 0.295 um fingers}
    td_dog2 {pmos row of 0.295 um fingers}
    td_dog3 {pmos row of 0.155 um fingers}
} {
    test tiles_draw-dogbone-[incr index] "$what is clean in Magic's DRC" -body {
        sample $cell drc
    } -result 0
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

test tiles_draw-flip-1 {pins of an instance flipped about x are the boxes of its labels} -body {
    set capx [dict get $first flipped capx]
    list [dict keys [dict get $capx pins]] [mismatched [dict get $capx pins] [dict get $capx labels]]
} -result {{PLUS MINUS} {}}

test tiles_draw-flip-2 {pins of an instance flipped about y are the boxes of its labels} -body {
    set pairy [dict get $first flipped pairy]
    list [dict keys [dict get $pairy pins]] [mismatched [dict get $pairy pins] [dict get $pairy labels]]
} -result {{GA GB DA DB S B} {}}

test tiles_draw-flip-3 {a flipped instance keeps its lower left corner where it was placed} -body {
    list [lrange [dict get $first flipped capx bbox] 0 1] [lrange [dict get $first flipped pairy bbox] 0 1]
} -result {{0 0} {12 0}}

test tiles_draw-flip-4 {flipping moves the pins: MINUS goes from the left side of the cap to the right} -body {
    set width [lindex [sample td_cmim bbox] 2]
    set unflipped [lindex [dict get [sample td_cmim pins] MINUS] 1]
    set flipped [lindex [dict get $first flipped capx pins MINUS] 3]
    list [expr {$unflipped == 0}] [expr {abs($flipped - $width) < 1e-6}]
} -result {1 1}

test tiles_draw-flip-5 {flipped instances are clean in Magic's DRC} -body {
    dict get $first flipped drc
} -result 0

cleanupTests
