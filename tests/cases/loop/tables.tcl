# ---------------------------------------------------------------------------
# tables.tcl -- loop bench tables for the post script's tests
# ---------------------------------------------------------------------------

# tables::write FOLDER ?options? writes loop.txt and loop_ngspice.txt as the
# loop deck does: 40 periods of 1 us, CLK rising at 0.5 us, 3.3 V, VCM at
# 1.65 V, ten rows a period plus rows around each edge. Options:
#   -sp {PERIOD VOLTS}  the P summing node VOLTS from VCM at one row of PERIOD
#   -sn {PERIOD VOLTS}  the same on the N node
#   -kick {PERIOD VOLTS ...}  the output common mode falls by VOLTS 30 ns
#                       after that period's CLK edge
#   -bits LIST          DOUT of each period as 1 or -1, repeated
#   -ngspice VALUE      what loop_ngspice.txt says, in V; "own" for the
#                       table's own excursion
#   -garble ROW         ROW of loop.txt holds a word that is not a number

namespace eval tables {
    variable period 1e-6
    variable vdd    3.3
    variable vcm    1.65
}

proc tables::write {folder args} {
    variable period
    variable vdd
    variable vcm
    set options [dict merge {-sp {} -sn {} -kick {} -bits {1} -ngspice own -garble {}} $args]
    file mkdir $folder
    set kicks [dict create]
    foreach {index volts} [dict get $options -kick] {
        dict set kicks $index $volts
    }
    set bits [dict get $options -bits]
    set rows {}
    set excursion 0.0
    for {set k 0} {$k < 40} {incr k} {
        set edge [expr {($k + 0.5)*$period}]
        set offsets {0 0.1e-6 0.2e-6 0.3e-6 0.4e-6 0.49e-6 0.5e-6 0.501e-6 0.51e-6 0.53e-6 0.55e-6 0.6e-6 0.7e-6 0.8e-6 0.9e-6}
        set bit [lindex $bits [expr {$k % [llength $bits]}]]
        foreach offset $offsets {
            set time [expr {$k*$period + $offset}]
            set clk  [expr {$time >= $edge && $time < $edge + $period/2 ? $vdd : 0.0}]
            if {$time > $edge} {
                set dout [expr {$bit > 0 ? $vdd : 0.0}]
            } else {
                set dout [expr {[lindex $bits [expr {($k - 1) % [llength $bits]}]] > 0 ? $vdd : 0.0}]
            }
            set s2p $vcm
            set s2n $vcm
            set cm  $vcm
            lassign [dict get $options -sp] index volts
            if {$index eq $k && $offset == 0.2e-6} {
                set s2p [expr {$vcm + $volts}]
            }
            lassign [dict get $options -sn] index volts
            if {$index eq $k && $offset == 0.3e-6} {
                set s2n [expr {$vcm + $volts}]
            }
            if {[dict exists $kicks $k] && abs($offset - 0.53e-6) < 1e-12} {
                set cm [expr {$vcm - [dict get $kicks $k]}]
            }
            set excursion [expr {max($excursion, abs($s2p - $vcm), abs($s2n - $vcm))}]
            lappend rows [format "%.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e" \
                $time $clk $dout $vcm $s2p $s2n [expr {$cm + 0.1}] [expr {$cm - 0.1}]]
        }
    }
    set garble [dict get $options -garble]
    if {$garble ne {}} {
        lset rows $garble [string map {e+ x+ e- x-} [lindex $rows $garble]]
    }
    set channel [open [file join $folder loop.txt] w]
    puts $channel "time v(clk) v(dout) v(xcore.vcm) v(xcore.s2p) v(xcore.s2n) v(xcore.x2p) v(xcore.x2n)"
    puts $channel [join $rows \n]
    close $channel
    set ngspice [dict get $options -ngspice]
    if {$ngspice eq "own"} {
        set ngspice $excursion
    }
    if {$ngspice ne "none"} {
        set channel [open [file join $folder loop_ngspice.txt] w]
        puts $channel [format "s2_excursion_v %.12e" $ngspice]
        close $channel
    }
    return $folder
}
