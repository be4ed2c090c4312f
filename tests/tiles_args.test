# ---------------------------------------------------------------------------
# tiles_args.test -- argument checks of the tiles generators
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tiles tiles.tcl]

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

# Run a check and return its error message, or "passed".
proc refused {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return passed
}

# A refusal that names the option and says the rule.
proc names {message option pattern} {
    expr {[string first $option $message] >= 0 && [regexp -- $pattern $message]}
}

set pair   {-type nmos -w 1 -l 0.45 -units 2}
set mirror {-type nmos -w 1 -l 0.45 -ratios {in 1 out 4} -wc 1 -lc 0.45}

# ---------------------------------------------------------------------------
# pair
# ---------------------------------------------------------------------------

test tiles_args-pair-1 {nmos at the model minimum passes} -body {
    dict get [tiles::pair_args p -type nmos -w 0.3 -l 0.45 -units 2] w
} -result 300

test tiles_args-pair-2 {nmos width just under the model minimum} -body {
    set m [refused tiles::pair_args p -type nmos -w 0.295 -l 0.45 -units 2]
    list [names $m -w {under the hv model range 0.30 to 10 um of sg13_hv_nmos}] $m
} -match glob -result {1 *}

test tiles_args-pair-3 {pmos width of the old kit minimum} -body {
    refused tiles::pair_args p -type pmos -w 0.15 -l 0.4 -units 2
} -result {tiles::pair: -w 0.15 is under the hv model range 0.30 to 10 um of sg13_hv_pmos}

test tiles_args-pair-4 {nmos length just under the model minimum} -body {
    set m [refused tiles::pair_args p -type nmos -w 1 -l 0.445 -units 2]
    names $m -l {under the hv model range 0.45 to 10 um of sg13_hv_nmos}
} -result 1

test tiles_args-pair-5 {pmos length at and under the model minimum} -body {
    list [dict get [tiles::pair_args p -type pmos -w 1 -l 0.4 -units 2] l] \
         [names [refused tiles::pair_args p -type pmos -w 1 -l 0.395 -units 2] -l {under the hv model range 0.40 to 10 um}]
} -result {400 1}

test tiles_args-pair-6 {off the 5 nm grid} -body {
    refused tiles::pair_args p -type nmos -w 1.0025 -l 0.45 -units 2
} -result {tiles::pair: -w 1.0025 is off the 5 nm grid}

test tiles_args-pair-7 {on the 5 nm grid passes} -body {
    dict get [tiles::pair_args p -type nmos -w 1.005 -l 0.455 -units 2] l
} -result 455

test tiles_args-pair-8 {odd unit count} -body {
    names [refused tiles::pair_args p -type nmos -w 1 -l 0.45 -units 3] -units {odd.*even}
} -result 1

test tiles_args-pair-9 {zero units} -body {
    names [refused tiles::pair_args p -type nmos -w 1 -l 0.45 -units 0] -units {under the minimum of 2}
} -result 1

test tiles_args-pair-10 {units at the minimum and the maximum} -body {
    list [dict get [tiles::pair_args p {*}$pair] units] \
         [dict get [tiles::pair_args p -type nmos -w 1 -l 0.45 -units 64] units] \
         [names [refused tiles::pair_args p -type nmos -w 1 -l 0.45 -units 66] -units {over the maximum}]
} -result {2 64 1}

test tiles_args-pair-11 {negative width} -body {
    names [refused tiles::pair_args p -type nmos -w -1 -l 0.45 -units 2] -w {must be positive}
} -result 1

test tiles_args-pair-12 {non-number length} -body {
    names [refused tiles::pair_args p -type nmos -w 1 -l wide -units 2] -l {not a number}
} -result 1

test tiles_args-pair-13 {unknown option} -body {
    names [refused tiles::pair_args p {*}$pair -fingers 2] -fingers {unknown option}
} -result 1

test tiles_args-pair-14 {missing required option} -body {
    names [refused tiles::pair_args p -type nmos -l 0.45 -units 2] -w {missing required option}
} -result 1

test tiles_args-pair-15 {unknown type} -body {
    names [refused tiles::pair_args p -type npn -w 1 -l 0.45 -units 2] -type {not one of nmos, pmos}
} -result 1

test tiles_args-pair-16 {dummies from 0 to 8} -body {
    list [dict get [tiles::pair_args p {*}$pair -dummies 0] dummies] \
         [names [refused tiles::pair_args p {*}$pair -dummies -1] -dummies {under the minimum of 0}] \
         [names [refused tiles::pair_args p {*}$pair -dummies 9] -dummies {over the maximum of 8}] \
         [names [refused tiles::pair_args p {*}$pair -dummies 1.5] -dummies {not an integer}]
} -result {0 1 1 1}

test tiles_args-pair-17 {option without a value} -body {
    names [refused tiles::pair_args p -type nmos -w 1 -l 0.45 -units] -units {has no value}
} -result 1

test tiles_args-pair-18 {missing or bad cell name} -body {
    list [refused tiles::pair_args {} {*}$pair] [names [refused tiles::pair_args 2pair {*}$pair] NAME {must be a letter}]
} -result {{tiles::pair: NAME is missing} 1}

test tiles_args-pair-19 {option given twice} -body {
    names [refused tiles::pair_args p {*}$pair -w 2] -w {given twice}
} -result 1

# ---------------------------------------------------------------------------
# mirror
# ---------------------------------------------------------------------------

test tiles_args-mirror-1 {unit at its minimum passes} -body {
    set p [tiles::mirror_args m -type pmos -w 0.6 -l 0.4 -ratios {a 1} -wc 0.6 -lc 0.4]
    list [dict get $p w] [dict get $p wc] [dict get $p ratios]
} -result {600 600 {a 1}}

test tiles_args-mirror-2 {unit width just under two minimum fingers} -body {
    refused tiles::mirror_args m -type pmos -w 0.59 -l 0.4 -ratios {a 1} -wc 1 -lc 0.4
} -result {tiles::mirror: -w 0.59 gives fingers of 0.295 um, under the hv model range 0.30 to 10 um of sg13_hv_pmos}

test tiles_args-mirror-3 {cascode width just under two minimum fingers} -body {
    names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {a 1} -wc 0.59 -lc 0.45] \
        -wc {-wc 0.59 gives fingers of 0.295 um, under the hv model range 0.30 to 10 um of sg13_hv_nmos}
} -result 1

test tiles_args-mirror-4 {unit width off the 10 nm grid of two fingers} -body {
    names [refused tiles::mirror_args m -type nmos -w 1.005 -l 0.45 -ratios {a 1} -wc 1 -lc 0.45] \
        -w {off the 10 nm grid}
} -result 1

test tiles_args-mirror-5 {width off the 5 nm grid} -body {
    refused tiles::mirror_args m -type nmos -w 1.0025 -l 0.45 -ratios {a 1} -wc 1 -lc 0.45
} -result {tiles::mirror: -w 1.0025 is off the 5 nm grid}

test tiles_args-mirror-6 {lengths just under the model minimum} -body {
    list [names [refused tiles::mirror_args m -type nmos -w 1 -l 0.445 -ratios {a 1} -wc 1 -lc 0.45] -l {under the hv model range 0.45 to}] \
         [names [refused tiles::mirror_args m -type pmos -w 1 -l 0.4 -ratios {a 1} -wc 1 -lc 0.395] -lc {under the hv model range 0.40 to}]
} -result {1 1}

test tiles_args-mirror-7 {ratio of zero} -body {
    names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {in 1 out 0} -wc 1 -lc 0.45] \
        -ratios {count '0' of branch out must be a positive integer}
} -result 1

test tiles_args-mirror-8 {negative and fractional ratios} -body {
    list [names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {in -1} -wc 1 -lc 0.45] -ratios {positive integer}] \
         [names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {in 1.5} -wc 1 -lc 0.45] -ratios {positive integer}]
} -result {1 1}

test tiles_args-mirror-9 {ratios not in pairs} -body {
    names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {in 1 out} -wc 1 -lc 0.45] \
        -ratios {BRANCH COUNT pairs}
} -result 1

test tiles_args-mirror-10 {empty ratios} -body {
    names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {} -wc 1 -lc 0.45] \
        -ratios {BRANCH COUNT pairs}
} -result 1

test tiles_args-mirror-11 {branch named twice} -body {
    names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {in 1 in 2} -wc 1 -lc 0.45] \
        -ratios {twice}
} -result 1

test tiles_args-mirror-12 {bad branch name} -body {
    names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {in-a 1} -wc 1 -lc 0.45] \
        -ratios {letters, digits or underscores}
} -result 1

test tiles_args-mirror-13 {too many units} -body {
    list [dict get [tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {a 32 b 32} -wc 1 -lc 0.45] ratios] \
         [names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {a 32 b 33} -wc 1 -lc 0.45] -ratios {over the maximum of 64}]
} -result {{a 32 b 32} 1}

test tiles_args-mirror-14 {unknown option} -body {
    names [refused tiles::mirror_args m {*}$mirror -units 4] -units {unknown option}
} -result 1

test tiles_args-mirror-15 {missing cascode size} -body {
    names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {a 1} -lc 0.45] -wc {missing required option}
} -result 1

test tiles_args-mirror-16 {non-number cascode length} -body {
    names [refused tiles::mirror_args m -type nmos -w 1 -l 0.45 -ratios {a 1} -wc 1 -lc x] -lc {not a number}
} -result 1

test tiles_args-mirror-17 {shields are off unless asked for} -body {
    list [dict get [tiles::mirror_args m {*}$mirror] shields] \
         [dict get [tiles::mirror_args m {*}$mirror -shields 0] shields] \
         [dict get [tiles::mirror_args m {*}$mirror -shields 1] shields]
} -result {0 0 1}

test tiles_args-mirror-18 {shields other than 0 or 1} -body {
    list [names [refused tiles::mirror_args m {*}$mirror -shields 2] -shields {not one of 0, 1}] \
         [names [refused tiles::mirror_args m {*}$mirror -shields yes] -shields {not one of 0, 1}] \
         [names [refused tiles::mirror_args m {*}$mirror -shields {}] -shields {not one of 0, 1}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# mirror unit order
# ---------------------------------------------------------------------------

# Mean slot of each branch, as offset from the row's centre.
proc centroid_offsets {order} {
    set centre [expr {([llength $order] - 1) / 2.0}]
    set result {}
    foreach branch [lsort -unique $order] {
        set slots [lsearch -all $order $branch]
        set mean [expr {[tcl::mathop::+ {*}$slots] / double([llength $slots])}]
        lappend result $branch [expr {$mean - $centre}]
    }
    return $result
}

test tiles_args-order-1 {one to four puts the single unit in the centre} -body {
    tiles::mirror_order {in 1 out 4}
} -result {out out in out out}

test tiles_args-order-2 {even counts are centred exactly} -body {
    centroid_offsets [tiles::mirror_order {a 2 b 4 c 6}]
} -result {a 0.0 b 0.0 c 0.0}

test tiles_args-order-3 {every unit is placed once} -body {
    set order [tiles::mirror_order {a 3 b 5 c 1 d 2}]
    list [llength $order] [llength [lsearch -all $order a]] [llength [lsearch -all $order b]] \
         [llength [lsearch -all $order c]] [llength [lsearch -all $order d]]
} -result {11 3 5 1 2}

test tiles_args-order-4 {odd counts stay within one slot of the centre} -body {
    set worst 0
    foreach {branch offset} [centroid_offsets [tiles::mirror_order {a 3 b 5 c 1 d 2}]] {
        set worst [expr {max($worst, abs($offset))}]
    }
    expr {$worst <= 1.0}
} -result 1

# ---------------------------------------------------------------------------
# device
# ---------------------------------------------------------------------------

test tiles_args-device-1 {nmos at the model minimum passes} -body {
    set p [tiles::device_args d -type nmos -w 0.3 -l 0.45]
    list [dict get $p w] [dict get $p l] [dict get $p nf]
} -result {300 450 1}

test tiles_args-device-2 {nmos width just under the model minimum} -body {
    names [refused tiles::device_args d -type nmos -w 0.295 -l 0.45] -w {under the hv model range 0.30 to 10 um of sg13_hv_nmos}
} -result 1

test tiles_args-device-3 {finger just under the model minimum} -body {
    refused tiles::device_args d -type pmos -w 0.58 -l 0.4 -nf 2
} -result {tiles::device: -w 0.58 over -nf 2 gives fingers of 0.29 um, under the hv model range 0.30 to 10 um of sg13_hv_pmos}

test tiles_args-device-4 {pmos length just under the model minimum} -body {
    names [refused tiles::device_args d -type pmos -w 1 -l 0.39] -l {under the hv model range 0.40 to 10 um of sg13_hv_pmos}
} -result 1

test tiles_args-device-5 {finger off the 10 nm grid of the kit generator} -body {
    names [refused tiles::device_args d -type nmos -w 1.005 -l 0.45] -w {off the 10 nm grid}
} -result 1

test tiles_args-device-6 {width that does not split into the fingers} -body {
    names [refused tiles::device_args d -type nmos -w 1.005 -l 0.45 -nf 2] -w {does not split into -nf 2}
} -result 1

test tiles_args-device-7 {off the 5 nm grid} -body {
    refused tiles::device_args d -type nmos -w 1.0025 -l 0.45
} -result {tiles::device: -w 1.0025 is off the 5 nm grid}

test tiles_args-device-8 {fingers from 1 to 64} -body {
    list [dict get [tiles::device_args d -type nmos -w 19.2 -l 0.45 -nf 64] nf] \
         [names [refused tiles::device_args d -type nmos -w 1 -l 0.45 -nf 0] -nf {under the minimum of 1}] \
         [names [refused tiles::device_args d -type nmos -w 1 -l 0.45 -nf 65] -nf {over the maximum of 64}]
} -result {64 1 1}

test tiles_args-device-9 {fingers on a capacitor} -body {
    names [refused tiles::device_args d -type cmim -w 5 -l 5 -nf 2] -nf {applies only to -type nmos and pmos}
} -result 1

test tiles_args-device-10 {cmim plate limits} -body {
    list [dict get [tiles::device_args d -type cmim -w 2 -l 30] l] \
         [names [refused tiles::device_args d -type cmim -w 1.99 -l 5] -w {under the minimum width 2 um of cap_cmim}] \
         [names [refused tiles::device_args d -type cmim -w 5 -l 30.01] -l {over the maximum length 30 um of cap_cmim}]
} -result {30000 1 1}

test tiles_args-device-11 {rppd body limits} -body {
    list [dict get [tiles::device_args d -type rppd -w 0.5 -l 0.5] w] \
         [names [refused tiles::device_args d -type rppd -w 0.49 -l 5] -w {under the minimum width 0.5 um of rppd}] \
         [names [refused tiles::device_args d -type rppd -w 1 -l 0.45] -l {under the minimum length 0.5 um of rppd}]
} -result {500 1 1}

test tiles_args-device-12 {rppd off the 10 nm grid} -body {
    names [refused tiles::device_args d -type rppd -w 1 -l 10.005] -l {off the 10 nm grid}
} -result 1

test tiles_args-device-13 {unknown option, missing option, unknown type} -body {
    list [names [refused tiles::device_args d -type nmos -w 1 -l 0.45 -m 2] -m {unknown option}] \
         [names [refused tiles::device_args d -type nmos -w 1] -l {missing required option}] \
         [names [refused tiles::device_args d -type rhigh -w 1 -l 1] -type {not one of}]
} -result {1 1 1}

test tiles_args-device-14 {zero and negative sizes} -body {
    list [names [refused tiles::device_args d -type cmim -w 0 -l 5] -w {must be positive}] \
         [names [refused tiles::device_args d -type rppd -w 1 -l -5] -l {must be positive}]
} -result {1 1}

# ---------------------------------------------------------------------------
# hv model range of every MOS generator
# ---------------------------------------------------------------------------

# Each line: generator, type, option, the lower end, a value just under it,
# the upper end and a value just over it.  A mirror unit and a device of
# -nf 2 are two fingers, so their widths are twice the finger range.
set ranges {
    pair   nmos -w  {0.3 0.295 10 10.005}
    pair   nmos -l  {0.45 0.445 10 10.005}
    pair   pmos -w  {0.3 0.295 10 10.005}
    pair   pmos -l  {0.4 0.395 10 10.005}
    mirror nmos -w  {0.6 0.59 20 20.01}
    mirror nmos -wc {0.6 0.59 20 20.01}
    mirror nmos -l  {0.45 0.445 10 10.005}
    mirror nmos -lc {0.45 0.445 10 10.005}
    mirror pmos -w  {0.6 0.59 20 20.01}
    mirror pmos -wc {0.6 0.59 20 20.01}
    mirror pmos -l  {0.4 0.395 10 10.005}
    mirror pmos -lc {0.4 0.395 10 10.005}
    device nmos -w  {0.3 0.295 10 10.005}
    device nmos -l  {0.45 0.445 10 10.005}
    device pmos -w  {0.3 0.295 10 10.005}
    device pmos -l  {0.4 0.395 10 10.005}
    device2 nmos -w {0.6 0.59 20 20.01}
    device2 pmos -w {0.6 0.59 20 20.01}
}

# Arguments of GENERATOR for TYPE with OPTION set to VALUE.
proc range_args {generator type option value} {
    set l [expr {$type eq "nmos" ? 0.45 : 0.4}]
    switch $generator {
        pair    {set arguments [dict create -type $type -w 1 -l $l -units 2]}
        mirror  {set arguments [dict create -type $type -w 1 -l $l -ratios {a 1} -wc 1 -lc $l]}
        device  {set arguments [dict create -type $type -w 1 -l $l]}
        device2 {set arguments [dict create -type $type -w 1 -l $l -nf 2]}
    }
    dict set arguments $option $value
    return $arguments
}

# 1 when the value passes, or the message names the option and the range.
proc range_check {generator type option value side} {
    set proc tiles::[string trimright $generator 2]_args
    set message [refused $proc x {*}[range_args $generator $type $option $value]]
    if {$side eq "in"} {
        return [expr {$message eq "passed" ? 1 : $message}]
    }
    set dimension [string index $option 1]
    set min [dict get {w,nmos 0.30 w,pmos 0.30 l,nmos 0.45 l,pmos 0.40} $dimension,$type]
    set pattern "$side the hv model range $min to 10 um of sg13_hv_$type\$"
    if {[names $message $option $pattern]} {
        return 1
    }
    return $message
}

set index 0
foreach {generator type option values} $ranges {
    lassign $values low under high over
    test tiles_args-range-[incr index] "$generator $type $option at and just past both ends of the model range" -body {
        list [range_check $generator $type $option $low in] \
             [range_check $generator $type $option $under under] \
             [range_check $generator $type $option $high in] \
             [range_check $generator $type $option $over over]
    } -result {1 1 1 1}
}

# ---------------------------------------------------------------------------
# ring
# ---------------------------------------------------------------------------

test tiles_args-ring-1 {smallest ring passes with default widths} -body {
    set p [tiles::ring_args r -width 1 -height 1]
    list [dict get $p width] [dict get $p pwidth] [dict get $p nwidth]
} -result {1000 500 500}

test tiles_args-ring-2 {opening just under the minimum} -body {
    names [refused tiles::ring_args r -width 0.995 -height 5] -width {under the minimum opening of 1 um}
} -result 1

test tiles_args-ring-3 {tap width at and just under the minimum} -body {
    list [dict get [tiles::ring_args r -width 5 -height 5 -pwidth 0.36] pwidth] \
         [names [refused tiles::ring_args r -width 5 -height 5 -nwidth 0.355] -nwidth {under the minimum tap width 0.36 um}]
} -result {360 1}

test tiles_args-ring-4 {off the 5 nm grid} -body {
    refused tiles::ring_args r -width 5 -height 1.0025
} -result {tiles::ring: -height 1.0025 is off the 5 nm grid}

test tiles_args-ring-5 {negative size, unknown and missing options} -body {
    list [names [refused tiles::ring_args r -width -5 -height 5] -width {must be positive}] \
         [names [refused tiles::ring_args r -width 5 -height 5 -gap 1] -gap {unknown option}] \
         [names [refused tiles::ring_args r -width 5] -height {missing required option}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# wire and via helpers
# ---------------------------------------------------------------------------

test tiles_args-wire-1 {a wire passes its check} -body {
    tiles::wire_args metal2 0.3 {0 0 2 0 2 1.5}
} -result {metal2 300 {0 0 2000 0 2000 1500}}

test tiles_args-wire-2 {width under the metal minimum} -body {
    names [refused tiles::wire_args metal1 0.155 {0 0 1 0}] width {under the minimum width 0.16 um of metal1}
} -result 1

test tiles_args-wire-3 {diagonal segment and off-grid point} -body {
    list [names [refused tiles::wire_args metal2 0.3 {0 0 1 1}] segment {not horizontal or vertical}] \
         [names [refused tiles::wire_args metal2 0.3 {0 0 1.0025 0}] 1.0025 {off the 5 nm grid}]
} -result {1 1}

test tiles_args-place-1 {placement without and with a flip} -body {
    set tiles::cells {c {A {metal1 0 0 1 1}}}
    list [tiles::place_args c 1 2.5 {}] [tiles::place_args c 1 2.5 i1] \
         [tiles::place_args c 1 2.5 {i1 -flip x}] [tiles::place_args c 1 2.5 {-flip y}]
} -result {{1000 2500 {} none} {1000 2500 i1 none} {1000 2500 i1 x} {1000 2500 {} y}}

test tiles_args-place-2 {flip other than x or y, or without a value} -body {
    set tiles::cells {c {A {metal1 0 0 1 1}}}
    list [names [refused tiles::place_args c 0 0 {i1 -flip z}] -flip {not one of none, x, y}] \
         [names [refused tiles::place_args c 0 0 {i1 -flip}] -flip {has no value}] \
         [names [refused tiles::place_args c 0 0 {-flip x -flip y}] -flip {given twice}]
} -result {1 1 1}

test tiles_args-place-3 {unknown option, stray word, bad instance, unknown cell, off grid} -body {
    set tiles::cells {c {A {metal1 0 0 1 1}}}
    list [names [refused tiles::place_args c 0 0 {i1 -rotate 90}] -rotate {unknown option}] \
         [names [refused tiles::place_args c 0 0 {i1 extra}] extra {-option value pairs}] \
         [names [refused tiles::place_args c 0 0 {1i -flip x}] 1i {must be a letter}] \
         [names [refused tiles::place_args d 0 0 {}] d {was not drawn}] \
         [names [refused tiles::place_args c 0.0025 0 {}] 0.0025 {off the 5 nm grid}]
} -result {1 1 1 1 1}

test tiles_args-via-1 {a via stack passes its check} -body {
    tiles::via_args 1.2 3.4 metal3 metal1
} -result {1200 3400 0 2}

test tiles_args-via-2 {same metal and unknown metal} -body {
    list [names [refused tiles::via_args 0 0 metal2 metal2] metal2 {same metal}] \
         [names [refused tiles::via_args 0 0 metal1 metal7] to {not one of}]
} -result {1 1}

# ---------------------------------------------------------------------------
# shapes without Magic
# ---------------------------------------------------------------------------

test tiles_args-shapes-1 {pair pins come out on metal2 buses and the metal1 ring} -body {
    tiles::pair_shapes [tiles::pair_args p -type pmos -w 1 -l 0.4 -units 4]
    set result {}
    dict for {pin box} [tiles::pins] {lappend result $pin [lindex $box 0]}
    set result
} -result {GA metal2 GB metal2 DA metal2 DB metal2 S metal2 B metal1}

test tiles_args-shapes-2 {a mirror branch may be called B} -body {
    tiles::mirror_shapes [tiles::mirror_args m -type nmos -w 1 -l 1 -ratios {A 1 B 2} -wc 1 -lc 0.5]
    dict keys [tiles::pins]
} -result {G CG S B D_A D_B}

test tiles_args-shapes-3 {every shape lies on the 5 nm grid and starts at 0 0} -body {
    set bad {}
    foreach params [list \
            [tiles::pair_args p -type nmos -w 0.305 -l 0.455 -units 2] \
            [tiles::mirror_args m -type pmos -w 0.61 -l 0.405 -ratios {a 3} -wc 0.81 -lc 0.455] \
            [tiles::mirror_args m -type nmos -w 0.61 -l 0.455 -ratios {a 1 b 2} -wc 0.81 -lc 0.455 -shields 1]] {
        if {[dict exists $params units]} {
            tiles::pair_shapes $params
        } else {
            tiles::mirror_shapes $params
        }
        foreach shape $tiles::shapes {
            foreach value [lrange $shape 1 end] {
                if {$value % 5} {lappend bad $shape}
            }
        }
        lappend bad [lrange [tiles::extent] 0 1]
    }
    set bad
} -result {{0 0} {0 0} {0 0}}

# Widths (nm) at which some contact of a row lacks the diffusion enclosure
# on one of its sides.
proc thin_enclosures {type} {
    set layers [tiles::layers $type]
    set diff [dict get $layers diff]
    set cut [dict get $layers contact]
    set enclose [tiles::rule diff_enclose]
    set bad {}
    for {set w 150} {$w <= 600} {incr w 5} {
        tiles::begin
        tiles::row $type {{0 {A B A} {G G}}} 0 $w 450
        foreach shape $tiles::shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$layer ne $cut} continue
            set held 0
            foreach other $tiles::shapes {
                lassign $other layer ox1 oy1 ox2 oy2
                if {$layer eq $diff && $x1 - $ox1 >= $enclose && $ox2 - $x2 >= $enclose
                        && $y1 - $oy1 >= $enclose && $oy2 - $y2 >= $enclose} {
                    set held 1
                }
            }
            if {!$held} {
                lappend bad $w
                break
            }
        }
    }
    return $bad
}

test tiles_args-shapes-4 {every row contact keeps the diffusion enclosure, 0.15 to 0.6 um} -body {
    list [thin_enclosures nmos] [thin_enclosures pmos]
} -result {{} {}}

# Full-width metal2 buses of the last mirror, bottom to top, each named by
# its pin or called shield, and the number of shapes above metal2.
proc mirror_buses {} {
    lassign [tiles::extent] ex1 ey1 ex2 ey2
    set centres {}
    dict for {pin box} [tiles::pins] {
        lassign $box layer x1 y1 x2 y2
        dict set centres [tiles::nm [expr {($y1 + $y2) / 2.0}]] $pin
    }
    set buses {}
    set high 0
    foreach shape $tiles::shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ni {metal1 metal2 via1 nwell hvndiff hvpdiff hvpsd hvnsd poly hvndc hvpdc hvpsc hvnsc pc}} {
            incr high
        }
        if {$layer ne "metal2" || $x1 != $ex1 || $x2 != $ex2} continue
        set y [expr {($y1 + $y2) / 2}]
        lappend buses [list $y [expr {[dict exists $centres $y] ? [dict get $centres $y] : "shield"}]]
    }
    list [lmap bus [lsort -integer -index 0 $buses] {lindex $bus 1}] $high
}

test tiles_args-shapes-5 {shields lie below every drain bus, and nothing goes above metal2} -body {
    tiles::mirror_shapes [tiles::mirror_args m -type nmos -w 1 -l 1 -ratios {a 1 b 2} -wc 1 -lc 0.5 -shields 1]
    mirror_buses
} -result {{S G CG shield D_a shield D_b} 0}

test tiles_args-shapes-6 {a mirror without shields keeps its buses} -body {
    tiles::mirror_shapes [tiles::mirror_args m -type nmos -w 1 -l 1 -ratios {a 1 b 2} -wc 1 -lc 0.5]
    mirror_buses
} -result {{S G CG D_a D_b} 0}

test tiles_args-shapes-7 {ring pins are the bottom sides of the two rings} -body {
    tiles::ring_shapes [tiles::ring_args r -width 4 -height 3]
    tiles::pins
} -result {VSS {metal1 2.36 2.36 7.36 2.86} VDD {metal1 0.62 0.62 9.1 1.12}}

cleanupTests
