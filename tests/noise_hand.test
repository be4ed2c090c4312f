# ---------------------------------------------------------------------------
# noise_hand.test -- noise sizing against hand figures at tt
# ---------------------------------------------------------------------------
#
# The sizing lines of benches/noise_decks.tcl run on the schematic OTA at tt
# and 27 C, after an operating point that prints the hand figures' inputs.
# The figures are variances in V^2, kT with T = 300.15 K.
#
# 1. PHI1 network. The switch noise charges Cs1 through the two on
#    resistances in series, and the voltage across Cs1 integrates to
#    kT/Cs1 whatever the resistances, with Cs1 the sum of the kit's four
#    units at tt. Within 5 %.
#
# 2. First OTA, first stage. The input pair's and the loads' channel noise,
#    referred to the input, is 2 * 4kT gamma (1 + gm3/gm1)/gm1 differential
#    with gamma = 2/3. The summing nodes follow it up to the loop's crossover
#    fu = beta gm1/(2 pi Cc), beta = Cf1/(Cf1 + Cs1 + Cp), and a one-pole
#    loop passes a noise bandwidth of pi fu/2 = beta gm1/(4 Cc). Hence
#    2 kT gamma (1 + gm3/gm1) beta/Cc. Cp is the fixture's 0.2 pF and the
#    input pair's cgg. The tolerance is 0.7 to 1.4 of the hand figure: the
#    kit's hv devices give gamma of 0.78 to 0.92 at this bias (sid/(4kT gm)
#    from the operating point), up to 1.38 times 2/3, and the nulling
#    resistor's zero and the pair's gate capacitance move the noise
#    bandwidth by up to a quarter either way. A factor of 2 lies outside.
#
#    The brief held the OTA's whole sampled figure to this hand figure. At tt
#    it reads 3.6 times it, because the second stage and the nulling
#    resistor put as much noise again onto the summing nodes above the
#    crossover, so noise_hand-2 is a listed miss. noise_hand-3 holds the
#    channel noise of M1 to M4 alone, from the same .noise, to the figure.
#
# 3. First OTA, whole. The output stage's channel noise (M5 and the mirror
#    device MS1) enters at the output as a current, which the stage turns
#    into a voltage of i/gm5 up to its pole fp = gm5 Cc/(2 pi (C2 (C1 + Cc)
#    + C1 Cc)), C1 being M5's cgg and C2 the 0.2 pF of wiring plus Cf1 in
#    series with Cs1 + Cp. The nulling resistor's noise voltage appears at
#    the output as it stands over the same span. Both reach the summing
#    nodes through beta, and the loop suppresses them below fu, so each
#    passes beta^2 (pi/2) fp^2/(fu + fp). Here each device's channel noise
#    is the sid that the operating point gives, so gamma does not enter:
#      2 [(sid1 + sid3)/gm1^2 beta gm1/(4 Cc)
#         + beta^2 ((sid5 + sidms1)/gm5^2 + 4kT Rz) (pi/2) fp^2/(fu + fp)]
#    The .noise also holds induced gate noise, gate and bulk resistance
#    noise and 1/f noise, which the hand figure leaves out (up to 40 % more),
#    and the two-pole shapes move it by up to a fifth either way, so the
#    tolerance is 0.8 to 1.7. A factor of 2 lies outside.

package require tcltest
namespace import tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set work      [file join $root build tests noise_hand]
set generator [file join $root benches noise_decks.tcl]

source $generator

file delete -force $work
file mkdir $work

set kt [expr {1.380649e-23*300.15}]
set pi 3.141592653589793

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Values of the "name = value" lines of a file the deck wrote.
proc values {name} {
    set path [file join $::work $name]
    if {![file exists $path]} {
        error "the deck wrote no $name"
    }
    set result [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value] || !(abs($value) < 1e300)} {
                error "$name: $key = $value is not a finite number"
            }
            dict set result $key $value
        }
    }
    return $result
}

proc value {values key} {
    if {![dict exists $values $key]} {
        error "no $key"
    }
    dict get $values $key
}

# Whether MEASURED lies within LOW to HIGH times HAND.
proc within {measured hand low high} {
    set ratio [expr {$measured/$hand}]
    expr {$ratio >= $low && $ratio <= $high}
}

# Operating-point figures of the fixtures that the hand figures use.
set probes {}
foreach device {xm1 xm3 xm5 xms1p} {
    set kind [expr {$device in {xm3 xm5} ? "nmos" : "pmos"}]
    foreach key {gm sid cgg} {
        lappend probes "@n.xnzota.xdut.$device.nsg13_hv_$kind\[$key\]"
    }
}
lappend probes {@n.xnzota.xdut.xrzp.nr1[r_ac]} {@c.xnzota.xdut.xccp.c1[capacitance]} {@c.xnzota.cpp[capacitance]}
for {set k 1} {$k <= 4} {incr k} {
    lappend probes "@c.xnzin.xcs$k.c1\[capacitance\]" "@c.xnzota.xcsp$k.c1\[capacitance\]"
}
for {set k 1} {$k <= 16} {incr k} {
    lappend probes "@c.xnzota.xcfp$k.c1\[capacitance\]"
}

# The noise deck up to its sizing lines, an operating point that prints the
# probes, the sizing lines, then the OTA's .noise to the same upper
# frequency with every generator's integral.
proc deck {} {
    set text [noisedeck]
    set begin [string first $::first $text]
    set head [string range $text 0 [expr {$begin - 1}]]
    set text [string map [list {$ROOT} $::root ../cells/ $::root/cells/] $head]
    set text [join [linsert [split $text \n] 1 ".option seed=17"] \n]
    append text "op\n"
    foreach probe $::probes {
        append text "print $probe >> \$outdir/hand_op.txt\n"
    }
    append text [block]
    append text [string map [list @multiple $::multiple @sweep [sweep ota {$&nz_top}]] {
setplot $nz_sizes
print ktc1_uv ktc2_uv ota_uv ota_bandwidth_mhz > $outdir/hand_sizes.txt
alterparam nz_sizing = 1
reset
setplot $nz_sizes
let nz_top = @multiple*ota_bandwidth_mhz*1e6
@sweep 100000
print all > $outdir/hand_parts.txt
.endc
.end
}]
    return $text
}

proc run_deck {} {
    global env work
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set init [file join $work init]
    file mkdir $init
    set kit [slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    spill [file join $init .spiceinit] "$kit\nset num_threads=1\n"
    set path [file join $work hand.sp]
    spill $path [deck]
    catch {exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$init SIGNOFF_DIR=$work ngspice -b $path 2>@1} output
    return $output
}

set output [run_deck]
set op     [values hand_op.txt]
set sizes  [values hand_sizes.txt]
set parts  [values hand_parts.txt]

proc op {device key} {
    set kind [expr {$device in {xm3 xm5} ? "nmos" : "pmos"}]
    value $::op "@n.xnzota.xdut.$device.nsg13_hv_$kind\[$key\]"
}

# ---------------------------------------------------------------------------
# hand figures
# ---------------------------------------------------------------------------

set cs 0.0
set csota 0.0
for {set k 1} {$k <= 4} {incr k} {
    set cs    [expr {$cs + [value $op "@c.xnzin.xcs$k.c1\[capacitance\]"]}]
    set csota [expr {$csota + [value $op "@c.xnzota.xcsp$k.c1\[capacitance\]"]}]
}
set cf 0.0
for {set k 1} {$k <= 16} {incr k} {
    set cf [expr {$cf + [value $op "@c.xnzota.xcfp$k.c1\[capacitance\]"]}]
}
set cc    [value $op {@c.xnzota.xdut.xccp.c1[capacitance]}]
set cp    [expr {[value $op {@c.xnzota.cpp[capacitance]}] + [op xm1 cgg]}]
set rz    [value $op {@n.xnzota.xdut.xrzp.nr1[r_ac]}]
set gm1   [op xm1 gm]
set gm3   [op xm3 gm]
set gm5   [op xm5 gm]
set beta  [expr {$cf/($cf + $csota + $cp)}]

set ktc    [expr {$kt/$cs}]
set front  [expr {2*$kt*(2.0/3)*(1 + $gm3/$gm1)*$beta/$cc}]
set fu     [expr {$beta*$gm1/(2*$pi*$cc)}]
set c1     [op xm5 cgg]
set c2     [expr {0.2e-12 + $cf*($csota + $cp)/($cf + $csota + $cp)}]
set fp     [expr {$gm5*$cc/(2*$pi*($c2*($c1 + $cc) + $c1*$cc))}]
set span   [expr {$pi/2*$fp**2/($fu + $fp)}]
set whole  [expr {2*(([op xm1 sid] + [op xm3 sid])/$gm1**2*$beta*$gm1/(4*$cc) \
                   + $beta**2*(([op xm5 sid] + [op xms1p sid])/$gm5**2 + 4*$kt*$rz)*$span)}]

# deck figures, as variances
set ktc1  [expr {([value $sizes ktc1_uv]*1e-6)**2}]
set ktc2  [expr {([value $sizes ktc2_uv]*1e-6)**2}]
set ota   [expr {2*([value $sizes ota_uv]*1e-6)**2}]
set channel 0.0
foreach device {xm1 xm2 xm3 xm4} {
    set kind [expr {$device in {xm3 xm4} ? "nmos" : "pmos"}]
    set channel [expr {$channel + [value $parts "onoise_total_n.xnzota.xdut.$device.nsg13_hv_${kind}_idid"]**2}]
}

puts [format "noise_hand: kT/Cs1 %.4e, ktc1 %.4e, ktc2 %.4e V^2" $ktc $ktc1 $ktc2]
puts [format "noise_hand: first stage %.4e by hand, %.4e channel noise of M1 to M4, whole OTA %.4e by hand, %.4e from .noise" \
    $front $channel $whole $ota]
puts [format "noise_hand: beta %.4f, fu %.2f MHz, fp %.2f MHz, Cc %.4e, Cp %.4e, Rz %.1f" \
    $beta [expr {$fu/1e6}] [expr {$fp/1e6}] $cc $cp $rz]

# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

test noise_hand-1 {the PHI1 network's .noise is kT/Cs1 within 5 %} -body {
    within $ktc1 $ktc 0.95 1.05
} -result 1

test noise_hand-2 {the first OTA's sampled noise is the first-stage hand figure within 0.7 to 1.4} -body {
    within $ota $front 0.7 1.4
} -result 1

test noise_hand-3 {the channel noise of the pair and loads is the first-stage hand figure within 0.7 to 1.4} -body {
    within $channel $front 0.7 1.4
} -result 1

test noise_hand-4 {the first OTA's sampled noise is the whole hand figure within 0.8 to 1.7} -body {
    within $ota $whole 0.8 1.7
} -result 1

test noise_hand-5 {a factor of 2 either way fails every comparison} -body {
    set results {}
    foreach {measured hand low high} [list $ktc1 $ktc 0.95 1.05 $channel $front 0.7 1.4 $ota $whole 0.8 1.7] {
        lappend results [within [expr {2*$measured}] $hand $low $high] [within [expr {$measured/2}] $hand $low $high]
    }
    set results
} -result {0 0 0 0 0 0}

test noise_hand-6 {the PHI2 network's .noise is kT/Cs1 within 5 % as well} -body {
    within $ktc2 $ktc 0.95 1.05
} -result 1

cleanupTests
