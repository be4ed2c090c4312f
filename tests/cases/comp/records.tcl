# ---------------------------------------------------------------------------
# records.tcl -- synthetic comp bench records for comp_post.tcl
# ---------------------------------------------------------------------------

# Every waveform is piecewise linear and every corner of it is a sample, so
# the post script's linear interpolation finds the crossings exactly. CK
# rises from 15 ns after each period start over 2 ns (its 50 % point is
# 16 ns in), and falls from 493 ns over 2 ns. The input changes at 0.75 of
# each period. D and DB ramp over 0.2 ns and cross 90 % or 10 % of vdd at the
# cycle's decision time after CK's 50 % point. A cycle's kick pulls the input
# common mode down from 15.5 ns to 17 ns into the period and lets it back by
# 40 ns, and pushes it up by as much from 494 ns to 520 ns.

namespace eval records {
    variable period 976.5625e-9
    variable vdd    3.3
    variable vcm    1.65
}

# Writes comp_search.txt, comp_trip.txt and comp_tran.txt into FOLDER.
# CYCLES is a list of {input decision delay ?kick?}, inputs and kicks in V,
# inputs about the trip point, delays in s. SEARCH is a list of {vid
# decision}.
proc records::write {folder cycles search trip {current 1e-6} {tripfile {}}} {
    variable period
    variable vdd
    variable vcm
    file mkdir $folder

    set channel [open [file join $folder comp_search.txt] w]
    puts $channel "vid decision"
    foreach step $search {
        puts $channel [join $step " "]
    }
    close $channel

    set channel [open [file join $folder comp_trip.txt] w]
    if {$tripfile eq {}} {
        puts $channel "trip = $trip"
    } else {
        puts -nonewline $channel $tripfile
    }
    close $channel

    # breakpoints of each waveform
    set ck  [list 0 0]
    set dif [list 0 [expr {$trip + [lindex $cycles 0 0]}]]
    set d   [list 0 0]
    set cm  [list 0 $vcm]
    set level 0
    set count [llength $cycles]
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$k*$period}]
        lappend ck [expr {$start + 15e-9}] 0 [expr {$start + 17e-9}] $vdd \
                   [expr {$start + 493e-9}] $vdd [expr {$start + 495e-9}] 0
        lassign [lindex $cycles $k] input decision delay kick
        if {$kick eq {}} {set kick 0}
        lappend cm [expr {$start + 15.5e-9}] $vcm [expr {$start + 17e-9}] [expr {$vcm - $kick}] \
                   [expr {$start + 40e-9}] $vcm [expr {$start + 494e-9}] $vcm \
                   [expr {$start + 496e-9}] [expr {$vcm + $kick}] [expr {$start + 520e-9}] $vcm
        set target [expr {$decision ? $vdd : 0}]
        if {$target != $level} {
            set cross [expr {$start + 16e-9 + $delay}]
            lappend d [expr {$cross - 0.18e-9}] $level [expr {$cross + 0.02e-9}] $target
            set level $target
        }
        if {$k + 1 < $count} {
            set change [expr {$start + 0.75*$period}]
            set next [expr {$trip + [lindex $cycles [expr {$k + 1}] 0]}]
            lappend dif $change [expr {$trip + $input}] [expr {$change + 2e-9}] $next
        }
    }
    set stop [expr {$count*$period}]
    lappend ck $stop 0

    set times {}
    foreach wave [list $ck $dif $d $cm] {
        foreach {t v} $wave {
            lappend times $t
        }
    }
    lappend times $stop
    set times [lsort -real -unique $times]

    set channel [open [file join $folder comp_tran.txt] w]
    puts $channel "time v(ck) v(d) v(db) v(dif) i(vavdd) v(inp) v(inn)"
    foreach t $times {
        set vd [at $d $t]
        set vdif [at $dif $t]
        set vc [at $cm $t]
        puts $channel [format "%.15g %.15g %.15g %.15g %.15g %.15g %.15g %.15g" $t [at $ck $t] $vd \
            [expr {$vdd - $vd}] $vdif [expr {-$current}] [expr {$vc + $vdif/2}] [expr {$vc - $vdif/2}]]
    }
    close $channel
    nodes $folder
}

# Writes comp_nodes.raw into FOLDER as ngspice writes a binary raw file: a
# time vector of four samples, v(avdd), the ports and two inner nets inside
# the rails, with every vector of NETS added or replaced. NETS is a dict from
# a vector's name to its four samples, or to nothing to leave it out.
# HEADER, when given, replaces the text before the samples.
proc records::nodes {folder {nets {}} {header {}}} {
    variable vdd
    variable vcm
    set vectors [dict create \
        time          {0 1e-6 2e-6 3e-6} \
        v(avdd)       [lrepeat 4 $vdd] \
        v(ck)         [list 0 $vdd $vdd 0] \
        v(d)          [list 0 $vdd $vdd $vdd] \
        v(db)         [list $vdd 0 0 0] \
        v(inn)        [lrepeat 4 $vcm] \
        v(inp)        [lrepeat 4 $vcm] \
        v(vbn)        {0.8 0.8 0.8 0.8} \
        v(xdut.op)    [list $vdd 0.1 3.1 $vdd] \
        v(xdut.pp)    {2.1 2.1 2.2 2.1}]
    dict for {name samples} $nets {
        if {$samples eq {}} {
            dict unset vectors $name
        } else {
            dict set vectors $name $samples
        }
    }
    if {$header eq {}} {
        set header "Title: * comp records\nPlotname: Transient Analysis\nFlags: real\n"
        append header "No. Variables: [dict size $vectors]\nNo. Points: 4\nVariables:\n"
        set index 0
        foreach name [dict keys $vectors] {
            append header "\t$index\t$name\t[expr {$name eq {time} ? {time} : {voltage}}]\n"
            incr index
        }
        append header "Binary:\n"
    }
    set samples {}
    for {set k 0} {$k < 4} {incr k} {
        foreach name [dict keys $vectors] {
            lappend samples [lindex [dict get $vectors $name] $k]
        }
    }
    set channel [open [file join $folder comp_nodes.raw] wb]
    puts -nonewline $channel [encoding convertto ascii $header]
    puts -nonewline $channel [binary format q* $samples]
    close $channel
}

# Value at T of a breakpoint list {t v t v ...}, held after its last point.
proc records::at {wave t} {
    set previous {}
    foreach {tb vb} $wave {
        if {$tb >= $t} {
            if {$previous eq {} || $tb == [lindex $previous 0]} {
                return $vb
            }
            lassign $previous ta va
            return [expr {$va + ($vb - $va)*($t - $ta)/($tb - $ta)}]
        }
        set previous [list $tb $vb]
    }
    return [lindex $previous 1]
}

# A search that closes on TRIP from +-50 mV in 14 halvings, as the deck runs it.
proc records::search {trip} {
    set low  -0.05
    set high  0.05
    set steps {}
    for {set k 0} {$k < 14} {incr k} {
        set mid [expr {($low + $high)/2}]
        set decision [expr {$mid > $trip}]
        lappend steps [list $mid $decision]
        if {$decision} {
            set high $mid
        } else {
            set low $mid
        }
    }
    return $steps
}

# The trip point that records::search closes on: the middle of its last bracket.
proc records::found {trip} {
    set low  -Inf
    set high  Inf
    foreach step [search $trip] {
        lassign $step input decision
        if {$decision} {
            set high [expr {min($high, $input)}]
        } else {
            set low [expr {max($low, $input)}]
        }
    }
    return [expr {($low + $high)/2}]
}
