# ---------------------------------------------------------------------------
# generate.tcl -- writes the synthetic ota bench cases
# ---------------------------------------------------------------------------
#
# Run as `tclsh tests/cases/ota/generate.tcl`. The files have the layout that
# benches/ota.sp writes with wrdata and print, so base/ doubles as an example
# of each file. Every other folder holds only the files that differ from base/.

set pi [expr {acos(-1)}]
set here [file dirname [file normalize [info script]]]

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

source [file join $here .. .. .. benches complex.tcl]

proc grid {} {
    set result {}
    for {set k 0} {$k <= 180} {incr k} {
        lappend result [expr {pow(10, $k/20.0)}]
    }
    return $result
}

proc row {values} {
    set line ""
    foreach value $values {
        append line [format " %19.12e" $value]
    }
    return $line
}

proc header {names} {
    set line ""
    foreach name $names {
        append line [format " %-19s" $name]
    }
    return $line
}

proc save {folder name lines} {
    file mkdir [file join $::here $folder]
    set channel [open [file join $::here $folder $name] w]
    puts $channel [join $lines "\n"]
    close $channel
}

# ---------------------------------------------------------------------------
# loop gains
# ---------------------------------------------------------------------------

# T0/((1 + jf/f1)(1 + jf/f2)) with T0 set for |T| = 1 at fc.
proc twopole {f f1 f2 fc} {
    set t0 [expr {hypot(1, $fc/$f1)*hypot(1, $fc/$f2)}]
    return [cdiv [list $t0 0] [cmul [list 1 [expr {$f/$f1}]] [list 1 [expr {$f/$f2}]]]]
}

# f2 for a wanted margin: 180 - atan(fc/f1) - atan(fc/f2) = margin.
proc pole {margin f1 fc} {
    set degree [expr {acos(-1)/180}]
    set rest [expr {(180 - $margin)*$degree - atan($fc/$f1)}]
    return [expr {$fc/tan($rest)}]
}

# Middlebrook file for a known T. With r the ratio of the driver to the load
# impedance, Tv = T + (1 + T) r and Ti = T + (1 + T)/r. vy and iy are scaled by
# an arbitrary complex number so that the post script has to divide.
proc loopfile {folder name f2 fc} {
    set f1 1e3
    set r {0.05 0.02}
    set scale {0.5 0.1}
    set lines [list [header {frequency vx vx vy vy ix ix iy iy}]]
    foreach f [grid] {
        set t [twopole $f $f1 $f2 $fc]
        set one [cadd {1 0} $t]
        set tv [cadd $t [cmul $one $r]]
        set ti [cadd $t [cdiv $one $r]]
        set vx [cneg [cmul $tv $scale]]
        set ix [cneg [cmul $ti $scale]]
        lappend lines [row [list $f {*}$vx {*}$scale {*}$ix {*}$scale]]
    }
    save $folder $name $lines
}

# CMFB file, the closed-loop response H = T/(1 + T) to VCM.
proc cmfile {folder name margin} {
    set f1 1e3
    set fc 5e6
    set f2 [pole $margin $f1 $fc]
    set lines [list [header {frequency vocm vocm vcmd vcmd}]]
    foreach f [grid] {
        set t [twopole $f $f1 $f2 $fc]
        set h [cdiv $t [cadd {1 0} $t]]
        lappend lines [row [list $f {*}$h 1 0]]
    }
    save $folder $name $lines
}

# ---------------------------------------------------------------------------
# gain
# ---------------------------------------------------------------------------

# One pole at fp, gains in dB for mid, lo and hi, from 1 mHz like the deck.
proc gainfile {folder mid lo hi} {
    set fp 2e3
    set lines [list [header {frequency ad_mid ad_mid ad_lo ad_lo ad_hi ad_hi}]]
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e-3*pow(10, $k/10.0)}]
        set values [list $f]
        foreach db [list $mid $lo $hi] {
            set a0 [expr {pow(10, $db/20.0)}]
            lappend values {*}[cdiv [list $a0 0] [list 1 [expr {$f/$fp}]]]
        }
        lappend lines [row $values]
    }
    save $folder ota_gain.txt $lines
}

# ---------------------------------------------------------------------------
# step and operating point
# ---------------------------------------------------------------------------

# -0.25 V to 0.25 V at 10 V/us from 120 ns, back at 8 V/us from 1.12 us.
proc stepfile {folder} {
    set lines [list [header {time vod vocm}]]
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k*5e-9}]
        if {$t < 120e-9} {
            set v -0.25
        } elseif {$t < 170e-9} {
            set v [expr {-0.25 + 10e6*($t - 120e-9)}]
        } elseif {$t < 1.12e-6} {
            set v 0.25
        } elseif {$t < 1.1825e-6} {
            set v [expr {0.25 - 8e6*($t - 1.12e-6)}]
        } else {
            set v -0.25
        }
        lappend lines [row [list $t $v 1.65]]
    }
    save $folder ota_step.txt $lines
}

proc opfile {folder {supply 7.500000000000e-05}} {
    set lines {}
    foreach {name value} {
        vcm_v     1.650000000000e+00
        vocm_gmid 1.651000000000e+00
        vocm_glo  1.649000000000e+00
        vocm_ghi  1.652000000000e+00
        vocm_ph1  1.648500000000e+00
        vocm_ph2  1.651200000000e+00
        vicm_glo  1.350000000000e+00
        vicm_ghi  1.950000000000e+00
        iavdd     $supply
        vibias    2.170000000000e+00
    } {
        set value [subst $value]
        lappend lines "$name = $value"
    }
    save $folder ota_op.txt $lines
}

# ---------------------------------------------------------------------------
# cases
# ---------------------------------------------------------------------------

opfile base
gainfile base 72 70 74
loopfile base ota_loop_ph1.txt [pole 70 1e3 10e6] 10e6
loopfile base ota_loop_ph2.txt [pole 65 1e3 7e6] 7e6
cmfile base ota_cmloop_ph1.txt 75
cmfile base ota_cmloop_ph2.txt 72
stepfile base

loopfile hand ota_loop_ph2.txt [expr {10e6*sqrt(3)}] 10e6
loopfile pm_below ota_loop_ph2.txt [pole 59.9 1e3 12.5e6] 12.5e6
loopfile pm_above ota_loop_ph2.txt [pole 60.1 1e3 12.5e6] 12.5e6
loopfile pm_order ota_loop_ph1.txt [pole 62 1e3 10e6] 10e6
loopfile pm_order ota_loop_ph2.txt [pole 70 1e3 10e6] 10e6
cmfile cm_order ota_cmloop_ph1.txt 50
gainfile gain_order 72 74 70
gainfile gain_middle 71 73 72
gainfile gain_below 72 59.9 74

# garbled: one number of the base file broken
file mkdir [file join $here garbled]
set channel [open [file join $here base ota_loop_ph1.txt]]
set lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel
regsub {e\+} [lindex $lines 40] {e+x} line
lset lines 40 $line
save garbled ota_loop_ph1.txt $lines

opfile nonfinite nan

# no crossing: a loop that stays above unity to 1 GHz
file mkdir [file join $here nocross]
set lines [list [header {frequency vx vx vy vy ix ix iy iy}]]
foreach f [grid] {
    set t [cdiv {1e4 0} [list 1 [expr {$f/1e6}]]]
    set t [cadd $t {2 0}]
    lappend lines [row [list $f {*}[cneg $t] 1 0 -1e30 0 1 0]]
}
save nocross ota_loop_ph1.txt $lines

# open CMFB loop: the outputs do not follow VCM, so T = H/(1 - H) stays far
# below unity, and the output common mode sits 1.2 V off VCM
file mkdir [file join $here cmopen]
foreach name {ota_cmloop_ph1.txt ota_cmloop_ph2.txt} {
    set lines [list [header {frequency vocm vocm vcmd vcmd}]]
    foreach f [grid] {
        lappend lines [row [list $f 1e-3 0 1 0]]
    }
    save cmopen $name $lines
}
opfile cmopen
set channel [open [file join $here cmopen ota_op.txt]]
set text [read $channel]
close $channel
regsub {vocm_ph2 = \S+} $text {vocm_ph2 = 2.850000000000e+00} text
set channel [open [file join $here cmopen ota_op.txt] w]
puts -nonewline $channel $text
close $channel
