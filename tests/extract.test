# ---------------------------------------------------------------------------
# extract.test -- own extraction against signoff's, on cases and the OTA
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases extract]
set work  [file join $root build tests extract]
source [file join $root extract netlist.tcl]

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

proc sample {name} {
    return [netlist::read [file join $::cases $name.spice]]
}

# Errors of the comparison of case OWN against ref.spice.
proc errors {own} {
    return [dict get [netlist::compare [sample $own] [sample ref]] errors]
}

proc matches {pattern errors} {
    return [llength [lsearch -all -glob $errors $pattern]]
}

# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

test extract-read-1 {SPICE numbers in every notation used} -body {
    lmap word {0.3f 0.3fF 300a 2.4e-14 5u 10meg} {format %.4g [netlist::number $word]}
} -result {3e-16 3e-16 3e-16 2.4e-14 5e-06 1e+07}

test extract-read-2 {a number with letters that are no scale or unit is refused} -body {
    netlist::number 0.3q
} -returnCodes error -result {'0.3q' is not a number}

test extract-read-3 {a missing netlist is an error} -body {
    netlist::read [file join $cases absent.spice]
} -returnCodes error -match glob -result {*absent.spice: no such file}

test extract-read-4 {a capacitor line cut short is an error that names it} -body {
    sample garbled
} -returnCodes error -match glob -result {*garbled.spice:*: 'C6 INP OUTP' should read NAME NODE NODE VALUE}

test extract-read-5 {merging: fingers into one device, the shorted dummy dropped} -body {
    set merged [netlist::merged [sample ref]]
    lsort [lmap device $merged {
        list [dict get $device class] [format %.3g [dict get $device amount]] [dict get $device nodes]
    }]
} -result [lsort {
    {{sg13_hv_nmos l=1u} 4e-06 {outp inp tail avss}}
    {{sg13_hv_nmos l=1u} 4e-06 {outn inn tail avss}}
    {{sg13_hv_nmos l=2u} 4e-06 {avss bias tail avss}}
    {{rppd l=1e-05 w=5e-07} 1 {avdd net_1_5 avss}}
    {{rppd l=1e-05 w=5e-07} 1 {net_1_5 outp avss}}
    {{rppd l=1e-05 w=5e-07} 1 {avdd net_n1_5 avss}}
    {{rppd l=1e-05 w=5e-07} 1 {net_n1_5 outn avss}}
}]

# ---------------------------------------------------------------------------
# comparison on hand-written cases
# ---------------------------------------------------------------------------

test extract-compare-1 {equal pair: every net paired and within 1 %} -body {
    set result [netlist::compare [sample equal] [sample ref]]
    list [dict get $result errors] [dict get $result counts] [llength [dict get $result rows]]
} -result {{} {devices 10 couplings 3 same_name 7} 13}

test extract-compare-2 {nets are paired through devices and loose pieces through couplings} -body {
    set result [netlist::compare [sample equal] [sample ref]]
    lsort [lmap row [dict get $result rows] {
        if {[string tolower [lindex $row 0]] eq [string tolower [lindex $row 1]]} continue
        lrange $row 0 1
    }]
} -result {{a_1000_0 net_5_0} {a_10_20 tail} {a_200_1000 net_1_5} {a_600_0 net_3_0} {a_n200_1000 net_n1_5} {a_n600_0 net_n3_0}}

test extract-compare-3 {a coupling in the other node order counts the same} -body {
    errors swapped
} -result {}

test extract-compare-4 {one net 1.5 % over fails and is the worst} -body {
    set result [netlist::compare [sample high] [sample ref]]
    list [dict get $result errors] [lrange [dict get $result worst] 0 1]
} -result {{{net OUTN (OUTN in ref): 2.944 fF against 2.9 fF, 1.50 % off}} {OUTN OUTN}}

test extract-compare-5 {one net 1.5 % under fails and is the worst} -body {
    set result [netlist::compare [sample low] [sample ref]]
    list [dict get $result errors] [lrange [dict get $result worst] 0 1]
} -result {{{net OUTN (OUTN in ref): 2.857 fF against 2.9 fF, 1.50 % off}} {OUTN OUTN}}

test extract-compare-6 {one net 0.9 % over passes} -body {
    errors within
} -result {}

test extract-compare-7 {a net of ref that own lacks fails} -body {
    errors missing
} -result {{net net_5_0 of ref (0.3 fF) has no counterpart}}

test extract-compare-8 {a net of own that ref lacks fails} -body {
    errors extra
} -result {{net a_2000_0 of own (0.2 fF) has no counterpart}}

test extract-compare-9 {a device on one side only fails} -body {
    set own [sample equal]
    dict lappend own devices [dict create name X99 model sg13_hv_nmos nodes {outp bias avss avss} \
                                   params {w=1u l=1u} line extra]
    matches {own device X99*has no counterpart} [dict get [netlist::compare $own [sample ref]] errors]
} -result 1

# ---------------------------------------------------------------------------
# the filter after ext2spice
# ---------------------------------------------------------------------------

# Runs netlist::finish on the case in finish/, with each FILE of the FILE TEXT
# pairs given replaced by its TEXT, and returns the netlist it writes.
proc finish {args} {
    set from [file join $::cases finish]
    set folder [file join $::root build tests extract_finish]
    file delete -force $folder
    file mkdir $folder
    foreach name {raw.spice fingers.spice pair_flat.ext schematic.spice} {
        file copy [file join $from $name] $folder
    }
    foreach {file text} $args {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    set output [file join $folder pair.spice]
    netlist::finish [file join $folder raw.spice] [file join $folder fingers.spice] \
        [file join $folder pair_flat.ext] [file join $folder schematic.spice] pair $output
    set channel [open $output]
    set text [read $channel]
    close $channel
    return $text
}

proc text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# expected.spice holds X0's junctions as the mean of its two fingers in
# fingers.spice (ad 0.7p, pd 4u), pre_layout=0 on every MOS, the port order
# and TAIL of schematic.spice, no X3, and C1 at 0.4 aF from the .ext file.
test extract-finish-1 {ports, names, junctions, dummy dropped, 0.4 aF restored} -body {
    finish
} -result [text [file join $cases finish expected.spice]]

test extract-finish-2 {a capacitor printed as 0 that the .ext file lacks is an error} -body {
    finish pair_flat.ext [string map {{cap "dummy.A" "INP" 0.4} {}} \
                              [text [file join $cases finish pair_flat.ext]]]
} -returnCodes error -result {a capacitor between inp and a_600_0# is 0 in the SPICE file and has no value in the .ext file}

test extract-finish-3 {a merged device whose fingers are not all in the unmerged netlist is an error} -body {
    finish fingers.spice [string map {"X1 a_10_20# INP OUTP" "X1 a_10_20# INN OUTP"} \
                              [text [file join $cases finish fingers.spice]]]
} -returnCodes error -match glob -result {X0 (*) stands for 2 fingers, but the unmerged netlist holds 1}

test extract-finish-4 {layout ports that differ from the schematic's are an error} -body {
    finish schematic.spice [string map {"BIAS AVSS" "VB AVSS"} \
                                [text [file join $cases finish schematic.spice]]]
} -returnCodes error -result {layout ports (AVSS BIAS INP INN OUTP OUTN) lack the schematic's VB}

# Magic reads every label as a port, so a labelled inner net (TAIL here)
# stays off the .subckt line and keeps its name inside.
test extract-finish-5 {a labelled inner net is no port of the written cell} -body {
    set label {".subckt pair_flat AVSS" ".subckt pair_flat TAIL AVSS" a_10_20# TAIL}
    set text [finish raw.spice [string map $label [text [file join $cases finish raw.spice]]] \
                     fingers.spice [string map $label [text [file join $cases finish fingers.spice]]]]
    list [regexp -line {^\.subckt pair INP INN OUTP OUTN BIAS AVSS$} $text] [regexp {TAIL} $text]
} -result {1 1}

# ---------------------------------------------------------------------------
# both OTAs: own extraction and signoff's
# ---------------------------------------------------------------------------

# Extracts an OTA with extract/extract.tcl into build/tests/extract and runs
# `signoff extract`. A missing GDS, tool or kit, or a failed run, is an error
# that fails the tests below; a failed signoff extraction fails only the
# comparison with it.
proc extract_ota {cell} {
    global env root work
    set gds [file join $root build gds $cell.gds]
    if {![file isfile $gds]} {
        error "$gds is missing: run make layout first"
    }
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
    set folder [file join $work $cell]
    file delete -force $folder
    file mkdir $folder
    set env(EXTRACT_CELL) $cell
    set env(EXTRACT_OUT) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root extract extract.tcl] 2>@1} log]
    cd $here
    unset env(EXTRACT_CELL) env(EXTRACT_OUT)
    set output [file join $folder $cell.spice]
    if {$status || ![file isfile $output]} {
        error "Magic extraction failed:\n[join [lrange [split $log \n] end-20 end] \n]"
    }
    return [netlist::read $output]
}

proc signoff_ota {cell} {
    global root
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on the PATH"
    }
    set output [file join $root build extracted $cell.spice]
    set start [clock seconds]
    set here [pwd]
    cd $root
    set status [catch {exec signoff extract signoff/sdm.toml $cell 2>@1} log]
    cd $here
    if {$status || ![file isfile $output] || [file mtime $output] < $start} {
        error "signoff extract failed: $log"
    }
    return [netlist::read $output]
}

foreach cell {sdm2_ota1 sdm2_ota2} {
    set own_status     [catch {extract_ota $cell} own]
    set signoff_status [catch {signoff_ota $cell} signoff]
    set schematic [netlist::read [file join $root cells $cell.spice]]

    test extract-$cell-1 "Magic extracts $cell" -body {
        if {$own_status} {error $own}
        dict get $own name
    } -result $cell

    test extract-$cell-2 "the ports come in the schematic's order" -body {
        if {$own_status} {error $own}
        expr {[dict get $own ports] eq [dict get $schematic ports]}
    } -result 1

    test extract-$cell-3 "every net within 1 % of signoff's extraction, none on one side only" -body {
        if {$own_status} {error $own}
        if {$signoff_status} {error $signoff}
        set result [netlist::compare $own $signoff]
        lassign [dict get $result worst] a b c_own c_ref deviation
        puts [format "extract-$cell-3: %d nets paired by devices, %d by couplings, %d under one name;\
                      worst %s (%s): %.4f fF against %.4f fF, %.3f %%" \
                  {*}[dict values [dict get $result counts]] $a $b [expr {$c_own * 1e15}] \
                  [expr {$c_ref * 1e15}] [expr {$deviation * 100}]]
        dict get $result errors
    } -result {}

    test extract-$cell-4 "MOS devices after merging: one for each MOS line of the schematic" -body {
        if {$own_status} {error $own}
        set count {}
        foreach netlist [list $own $schematic] {
            lappend count [llength [lsearch -all [lmap device [dict get $netlist devices] {
                netlist::kind [dict get $device model]
            }] mos]]
        }
        set count
    } -result {24 24}

    # Each merged MOS must have the schematic's length and total width w*m, on
    # the schematic's nets, with source and drain in either order.
    test extract-$cell-5 "each merged MOS gives the schematic's total width" -body {
        if {$own_status} {error $own}
        set errors {}
        foreach device [dict get $own devices] {
            if {[netlist::kind [dict get $device model]] ne "mos"} continue
            lassign [netlist::size $device] class amount
            lassign [dict get $device nodes] d g s b
            set found 0
            foreach other [dict get $schematic devices] {
                if {[dict get $other nodes] ni [list [list $d $g $s $b] [list $s $g $d $b]]} continue
                lassign [netlist::size $other] other_class other_amount
                if {$class eq $other_class && abs($amount - $other_amount) <= 1e-6 * $other_amount} {
                    set found 1
                }
            }
            if {!$found} {
                lappend errors [format "%s (%s, w*m %.4g um on %s) matches no schematic device" \
                                    [dict get $device name] $class [expr {$amount * 1e6}] \
                                    [lmap node [dict get $device nodes] {dict get $own spelling $node}]]
            }
        }
        set errors
    } -result {}

    test extract-$cell-6 "no device has every terminal on one net" -body {
        if {$own_status} {error $own}
        lmap device [dict get $own devices] {
            if {![netlist::shorted $device]} continue
            dict get $device name
        }
    } -result {}
}

cleanupTests
