#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# comp_post.tcl -- figures of the comp bench
# ---------------------------------------------------------------------------
#
# Run as `tclsh benches/comp_post.tcl` with SIGNOFF_DIR set to the run's
# folder. The deck writes comp_search.txt (the bisection's inputs and
# decisions), comp_trip.txt (the trip point that the sequence is run about)
# and comp_tran.txt (the decision sequence).
#
# A cycle starts where CK rises through vdd/2 and ends where it falls
# through vdd/2; vdd is CK's high level. Its input is v(dif) less the trip
# point at the rising edge, and its decision is D at the last sample before
# the falling edge. An input within 10 mV of the trip point is small, one
# more than 0.5 V from it is full scale. The decision time of a cycle is the
# time from the rising edge until D and DB have both crossed 90 % of vdd (the
# one rising) and 10 % (the one falling). A wrong decision of any input reads
# memory 0. A small cycle that is wrong, or that repeats a wrong decision and
# so leaves D where it was, counts as the whole phase. The kick of a cycle is
# the largest fall of the input common mode (v(inp) + v(inn))/2 below its
# value where CK rises through 10 % of vdd, up to 50 ns after the cycle
# starts.
#
# comp_nodes.raw holds every vector of the sequence. The rail excess is the
# largest rise of a net of the comparator above v(avdd), or fall below
# ground (AVSS), at any sample. The nets are those inside the comparator,
# v(xdut.NAME), and its ports other than the rails. The model's own inner
# nodes, such as v(n.xdut.xm1.nsg13_hv_nmos#bi), are not nets of the cell.

set resolution 5e-5
set small      0.01
set large      0.5
set window     50e-9
set ports      {inp inn ck d db vbn}

# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] tables.tcl]

# ---------------------------------------------------------------------------
# trip point
# ---------------------------------------------------------------------------

# The highest input that decided 0 and the lowest that decided 1 bracket the
# trip point. Every input that decided 1 must lie above every one that
# decided 0, and the bracket must have closed to the resolution.
proc trip {} {
    set rows [table comp_search.txt {vid decision}]
    if {[llength $rows] < 10} {
        fail "comp_search.txt: [llength $rows] steps, at least 10 expected"
    }
    set low  -Inf
    set high Inf
    foreach row $rows {
        lassign $row input decision
        if {$decision == 1} {
            set high [expr {min($high, $input)}]
        } elseif {$decision == 0} {
            set low [expr {max($low, $input)}]
        } else {
            fail "comp_search.txt: decision '$decision' is neither 0 nor 1"
        }
    }
    if {$low == -Inf || $high == Inf} {
        fail "comp_search.txt: the search never saw both decisions"
    }
    if {$low >= $high} {
        fail "comp_search.txt: an input of $low V decided 0 above one of $high V that decided 1"
    }
    if {$high - $low > $::resolution} {
        fail "comp_search.txt: the bracket [expr {$high - $low}] V is wider than $::resolution V"
    }
    return [expr {($low + $high)/2}]
}

# The trip point that the sequence was run about, which must be the search's.
proc sequence_trip {found} {
    set lines [lines [file join $::folder comp_trip.txt]]
    if {[llength $lines] != 1 || ![regexp {^trip\s*=\s*(\S+)$} [lindex $lines 0] -> value]
            || ![finite $value]} {
        fail "comp_trip.txt: one line 'trip = NUMBER' expected"
    }
    if {abs($value - $found) > $::resolution} {
        fail "comp_trip.txt: the sequence ran about $value V, the search found $found V"
    }
    return $value
}

# ---------------------------------------------------------------------------
# sequence
# ---------------------------------------------------------------------------

# Times where column COLUMN crosses LEVEL in the given sense, interpolated.
proc crossings {rows column level sense} {
    set times {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set v [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous t0 v0
            set up   [expr {$v0 < $level && $v >= $level}]
            set down [expr {$v0 > $level && $v <= $level}]
            if {($sense eq "rise" && $up) || ($sense eq "fall" && $down)} {
                lappend times [expr {$t0 + ($level - $v0)*($t - $t0)/($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    return $times
}

proc value_at {rows column time} {
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $time} {
            if {$previous eq {} || $t == [lindex $previous 0]} {
                return [lindex $row $column]
            }
            lassign $previous t0 v0
            set v [lindex $row $column]
            return [expr {$v0 + ($v - $v0)*($time - $t0)/($t - $t0)}]
        }
        set previous [list $t [lindex $row $column]]
    }
    fail "comp_tran.txt ends before [format %.4g $time] s"
}

proc last_before {rows column time} {
    set value {}
    foreach row $rows {
        if {[lindex $row 0] >= $time} break
        set value [lindex $row $column]
    }
    if {$value eq {}} {
        fail "comp_tran.txt holds no sample before [format %.4g $time] s"
    }
    return $value
}

proc first_after {times start} {
    foreach t $times {
        if {$t > $start} {
            return $t
        }
    }
    return {}
}

proc sequence {trip} {
    set rows [table comp_tran.txt {time v(ck) v(d) v(db) v(dif) i(vavdd) v(inp) v(inn)}]
    if {[llength $rows] < 20} {
        fail "comp_tran.txt: [llength $rows] rows, at least 20 expected"
    }
    set vdd 0.0
    foreach row $rows {
        set vdd [expr {max($vdd, [lindex $row 1])}]
    }
    if {$vdd < 1.0} {
        fail "comp_tran.txt: CK never rises above 1 V"
    }
    set rises [crossings $rows 1 [expr {$vdd/2}] rise]
    set falls [crossings $rows 1 [expr {$vdd/2}] fall]
    set starts [crossings $rows 1 [expr {0.1*$vdd}] rise]

    # cycles
    set cycles {}
    foreach rise $rises {
        set fall [first_after $falls $rise]
        if {$fall eq {}} break
        set input [expr {[value_at $rows 4 $rise] - $trip}]
        set d  [last_before $rows 2 $fall]
        set db [last_before $rows 3 $fall]
        if {$d > 0.9*$vdd && $db < 0.1*$vdd} {
            set decision 1
        } elseif {$d < 0.1*$vdd && $db > 0.9*$vdd} {
            set decision 0
        } else {
            set decision -
        }
        lappend cycles [dict create rise $rise fall $fall input $input decision $decision]
    }
    if {[llength $cycles] < 6} {
        fail "comp_tran.txt: [llength $cycles] whole CK cycles, at least 6 expected"
    }

    # decision times and memory
    set high [expr {0.9*$vdd}]
    set low  [expr {0.1*$vdd}]
    set d_up   [crossings $rows 2 $high rise]
    set d_down [crossings $rows 2 $low  fall]
    set b_up   [crossings $rows 3 $high rise]
    set b_down [crossings $rows 3 $low  fall]
    set times [dict create 1 {} 0 {}]
    set correct 1
    set after [dict create 1 0 0 0]
    set previous_decision {}
    set previous_input    {}
    set previous_wrong    0
    foreach cycle $cycles {
        set rise     [dict get $cycle rise]
        set fall     [dict get $cycle fall]
        set input    [dict get $cycle input]
        set decision [dict get $cycle decision]
        set sign     [expr {$input > 0}]
        if {abs($input) <= $::small} {
            if {$decision ne $sign} {
                set correct 0
                puts stderr "comp_post: an input of [format %.3g $input] V decided '$decision'"
                set delay [expr {$fall - $rise}]
            } elseif {$previous_decision eq $decision && !$previous_wrong} {
                fail "comp_tran.txt: the cycle at [format %.4g $rise] s repeats the decision before it, so it gives no decision time"
            } elseif {$previous_decision eq $decision} {
                puts stderr "comp_post: the cycle at [format %.4g $rise] s repeats a wrong decision and counts as the whole phase"
                set delay [expr {$fall - $rise}]
            } else {
                if {$decision == 1} {
                    set d_edge [first_after $d_up $rise]
                    set b_edge [first_after $b_down $rise]
                } else {
                    set d_edge [first_after $d_down $rise]
                    set b_edge [first_after $b_up $rise]
                }
                if {$d_edge eq {} || $b_edge eq {} || $d_edge > $fall || $b_edge > $fall} {
                    fail "comp_tran.txt: D and DB do not settle in the cycle at [format %.4g $rise] s"
                }
                set delay [expr {max($d_edge, $b_edge) - $rise}]
            }
            dict lappend times $sign $delay
            if {$previous_input ne {} && abs($previous_input) >= $::large
                    && ($previous_input > 0) != $sign} {
                dict set after $sign 1
            }
        } elseif {abs($input) < $::large} {
            fail "comp_tran.txt: an input of [format %.3g $input] V is neither small nor full scale"
        } elseif {$decision ne $sign} {
            set correct 0
            puts stderr "comp_post: a full-scale input of [format %.3g $input] V decided '$decision'"
        }
        set previous_wrong    [expr {$decision ne $sign}]
        set previous_decision $decision
        set previous_input    $input
    }
    foreach sign {1 0} word {positive negative} {
        if {[llength [dict get $times $sign]] == 0} {
            fail "comp_tran.txt: no small $word input"
        }
        if {![dict get $after $sign]} {
            fail "comp_tran.txt: no small $word input right after a full-scale one of the other sign"
        }
    }

    # supply current over the whole periods from the second rising edge
    set start [dict get [lindex $cycles 1] rise]
    set stop  [lindex $rises end]
    if {$stop - $start <= 0} {
        fail "comp_tran.txt: no whole period to average the current over"
    }
    set charge 0.0
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set i [lindex $row 5]
        if {$previous ne {}} {
            lassign $previous t0 i0
            set a [expr {max($t0, $start)}]
            set b [expr {min($t, $stop)}]
            if {$b > $a} {
                set ia [expr {$i0 + ($i - $i0)*($a - $t0)/($t - $t0)}]
                set ib [expr {$i0 + ($i - $i0)*($b - $t0)/($t - $t0)}]
                set charge [expr {$charge + ($ia + $ib)/2*($b - $a)}]
            }
        }
        set previous [list $t $i]
    }
    set current [expr {-$charge/($stop - $start)}]
    if {$current <= 0} {
        fail "comp_tran.txt: the mean AVDD current [format %.3g $current] A does not flow from the supply"
    }

    # kick on the input common mode
    set kick 0.0
    foreach cycle $cycles {
        set rise  [dict get $cycle rise]
        set start {}
        foreach t $starts {
            if {$t <= $rise} {set start $t}
        }
        if {$start eq {}} {
            fail "comp_tran.txt: CK does not pass 10 % of vdd before its rise at [format %.4g $rise] s"
        }
        set stop [expr {$rise + $::window}]
        set before [common [value_at $rows 6 $start] [value_at $rows 7 $start]]
        set lowest [common [value_at $rows 6 $stop] [value_at $rows 7 $stop]]
        foreach row $rows {
            set t [lindex $row 0]
            if {$t > $stop} break
            if {$t > $start} {
                set lowest [expr {min($lowest, [common [lindex $row 6] [lindex $row 7]])}]
            }
        }
        set kick [expr {max($kick, $before - $lowest)}]
    }

    return [dict create \
        positive [tcl::mathfunc::max {*}[dict get $times 1]] \
        negative [tcl::mathfunc::max {*}[dict get $times 0]] \
        memory   $correct \
        current  $current \
        kick     $kick]
}

proc common {p n} {
    return [expr {($p + $n)/2}]
}

# ---------------------------------------------------------------------------
# rails
# ---------------------------------------------------------------------------

proc rail_excess {} {
    set pattern "^v\\((xdut\\.\[^.\]+|avdd|[join $::ports |])\\)\$"
    set vectors [raw [file join $::folder comp_nodes.raw] $pattern]
    set nets [dict keys [dict filter $vectors key v(xdut.*)]]
    if {[llength $nets] == 0} {
        fail "comp_nodes.raw holds no net inside the comparator"
    }
    foreach name [concat v(avdd) [lmap port $::ports {string cat v($port)}]] {
        if {![dict exists $vectors $name]} {
            fail "comp_nodes.raw holds no $name"
        }
        if {$name ne "v(avdd)"} {
            lappend nets $name
        }
    }

    set avdd [dict get $vectors v(avdd)]
    set worst -Inf
    set where {}
    foreach name $nets {
        foreach v [dict get $vectors $name] rail $avdd {
            set excess [expr {max($v - $rail, -$v)}]
            if {$excess > $worst} {
                set worst $excess
                set where $name
            }
        }
    }
    puts stderr "comp_post: the largest rail excess is on $where"
    return $worst
}

# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

set found   [trip]
set used    [sequence_trip $found]
set figures [sequence $used]
set excess  [rail_excess]

puts [format "comp_offset_mv = %.4f" [expr {1e3*$found}]]
puts [format "comp_tdec_pos_ns = %.3f" [expr {1e9*[dict get $figures positive]}]]
puts [format "comp_tdec_neg_ns = %.3f" [expr {1e9*[dict get $figures negative]}]]
puts [format "comp_tdec_ns = %.3f" [expr {1e9*max([dict get $figures positive], [dict get $figures negative])}]]
puts [format "comp_memory = %d" [dict get $figures memory]]
puts [format "comp_iavdd_ua = %.4f" [expr {1e6*[dict get $figures current]}]]
puts [format "comp_kick_mv = %.2f" [expr {1e3*[dict get $figures kick]}]]
puts [format "comp_rail_excess_mv = %.2f" [expr {1e3*$excess}]]
