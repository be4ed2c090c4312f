# ---------------------------------------------------------------------------
# symmetry.test -- mirror-image coupling check on hand-written netlists
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases symmetry]
set check [file join $root checks symmetry.tcl]

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

# Runs the check on case NAME with pair list PAIRS. Returns the exit code and
# the printed lines.
proc symmetry {name {pairs pairs}} {
    set status [catch {exec [info nameofexecutable] $::check \
                           [file join $::cases $name.spice] [file join $::cases $pairs] 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            error "the check did not run: $output"
        }
        set code [lindex $error 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code [split $output \n]]
}

proc line {lines pattern} {
    return [lsearch -inline -glob $lines $pattern]
}

# Exit code, worst line and closing line of case NAME.
proc verdict {name} {
    lassign [symmetry $name] code lines
    return [list $code [line $lines worst:*] [lindex $lines end]]
}

# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------

test symmetry-1 {mirror couplings that are equal pass} -body {
    verdict equal
} -result {0 {worst: AVSS-OUTP 10.000 fF against AVSS-OUTN 10.000 fF, 0.0 % off} {symmetry: 3 pairs of 1 fF or more compared, 0 past 20 %}}

test symmetry-2 {19 % passes} -body {
    verdict p19
} -result {0 {worst: OUTP-TAIL 5.000 fF against OUTN-TAIL 4.050 fF, 19.0 % off} {symmetry: 3 pairs of 1 fF or more compared, 0 past 20 %}}

test symmetry-3 {21 % fails} -body {
    verdict p21
} -result {1 {worst: OUTP-TAIL 5.000 fF against OUTN-TAIL 3.950 fF, 21.0 % off} {symmetry: 3 pairs of 1 fF or more compared, 1 past 20 %}}

test symmetry-4 {the worst pair is found with the N side larger} -body {
    verdict larger_p
} -result {1 {worst: INN-OUTN 2.000 fF against INP-OUTP 1.000 fF, 50.0 % off} {symmetry: 3 pairs of 1 fF or more compared, 2 past 20 %}}

test symmetry-5 {the worst pair is found with the P side larger} -body {
    verdict larger_n
} -result {1 {worst: INP-OUTP 2.000 fF against INN-OUTN 1.000 fF, 50.0 % off} {symmetry: 3 pairs of 1 fF or more compared, 2 past 20 %}}

test symmetry-6 {a coupling on one side only fails against zero} -body {
    verdict oneside
} -result {1 {worst: INP-OUTN 1.500 fF against INN-OUTP 0.000 fF, 100.0 % off} {symmetry: 4 pairs of 1 fF or more compared, 1 past 20 %}}

test symmetry-7 {couplings under 1 fF are neither compared nor printed} -body {
    lassign [symmetry small] code lines
    list $code [line $lines *INN-OUTP*] [lindex $lines end]
} -result {0 {} {symmetry: 3 pairs of 1 fF or more compared, 0 past 20 %}}

test symmetry-8 {node order within a capacitor line does not matter} -body {
    verdict swapped
} -result [verdict equal]

test symmetry-9 {every compared pair is printed with both values, worst first} -body {
    lassign [symmetry p21] code lines
    lmap line [lrange $lines 1 end-2] {regexp -all -inline {\S+} $line}
} -result {{OUTP-TAIL 5.000 OUTN-TAIL 3.950 21.0 % FAIL} {AVSS-OUTP 10.000 AVSS-OUTN 10.000 0.0 % ok} {INP-OUTP 2.000 INN-OUTN 2.000 0.0 % ok}}

# ---------------------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------------------

test symmetry-10 {a missing netlist fails} -body {
    lassign [symmetry absent] code lines
    list $code [string match {symmetry: *absent.spice: no such file} [lindex $lines end]]
} -result {1 1}

test symmetry-11 {a missing pair list fails} -body {
    lassign [symmetry equal absent] code lines
    list $code [string match {symmetry: *absent: no such file} [lindex $lines end]]
} -result {1 1}

test symmetry-12 {a value that is no number fails} -body {
    lassign [symmetry garbled] code lines
    list $code [string match {symmetry: *garbled.spice:*: 'two' is not a number} [lindex $lines end]]
} -result {1 1}

test symmetry-13 {a pair list naming a net that the netlist lacks fails} -body {
    lassign [symmetry equal pairs_absent] code lines
    list $code [string match {symmetry: *pairs_absent:*: the netlist has no net N1P} [lindex $lines end]]
} -result {1 1}

test symmetry-14 {a pair list line with three nets fails} -body {
    lassign [symmetry equal pairs_garbled] code lines
    list $code [string match {symmetry: *pairs_garbled:*: a line holds two nets*} [lindex $lines end]]
} -result {1 1}

# ---------------------------------------------------------------------------
# the drawn cells
# ---------------------------------------------------------------------------

# The project's extraction of each OTA and of the comparator (make extract)
# must hold every mirror pair of couplings within 20 %. A missing netlist
# fails.
foreach {cell pairs} {sdm2_ota1 ota.pairs sdm2_ota2 ota.pairs sdm2_comp comp.pairs} {
    test symmetry-$cell "mirror-image couplings of $cell within 20 %" -body {
        set netlist [file join $root build extract $cell.spice]
        if {![file isfile $netlist]} {
            error "$netlist is missing: run make extract first"
        }
        set status [catch {exec [info nameofexecutable] $check $netlist \
                               [file join $root checks $pairs] 2>@1} output]
        puts "symmetry-$cell: [lsearch -inline -glob [split $output \n] worst:*]"
        set status
    } -result 0
}

cleanupTests
