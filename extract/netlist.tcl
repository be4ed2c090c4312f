# ---------------------------------------------------------------------------
# netlist.tcl -- flat SPICE netlists: reading, pairing, capacitance
# ---------------------------------------------------------------------------

# Node names are kept in lower case, because SPICE does not tell case apart,
# and each netlist keeps the first spelling of every node for output. Values
# are in SI units (F, m).

namespace eval netlist {
    variable scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

# A SPICE number with an optional scale (meg, t, g, k, m, u, n, p, f, a) and
# unit (F, H, s, V, ohm), as in 0.25f, 0.3fF, 2.4e-14 or 5u. Other letters
# are refused rather than ignored as SPICE would.
proc netlist::number {word} {
    variable scales
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} \
              $word -> mantissa suffix]} {
        error "'$word' is not a number"
    }
    set suffix [string tolower $suffix]
    if {![regexp {^(meg|[tgkmunpfa])?(f|h|s|v|ohm)?$} $suffix -> prefix unit]} {
        error "'$word' is not a number"
    }
    set scale 1.0
    if {$prefix eq "meg"} {
        set scale 1e6
    } elseif {$prefix ne ""} {
        set scale [dict get $scales $prefix]
    }
    return [expr {double($mantissa) * $scale}]
}

# Reads the one subcircuit of a flat netlist, where a $ or ; after a blank
# starts a comment (ext2spice writes "$ **FLOATING"). Returns a dict of
#   name       subcircuit name
#   ports      port nodes in order
#   devices    list of dicts: name model nodes params line
#   caps       list of {name a b value}
#   resistors  list of {name a b value}
#   spelling   node -> first spelling seen, ports first
# Every line that is not understood is an error that names it.
proc netlist::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    # continuation lines
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s[$;].*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    set netlist [dict create name "" ports {} devices {} caps {} resistors {} spelling {}]
    set state before
    foreach card $cards {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set where "$path:$number"
        set first [string tolower [lindex $words 0]]
        set letter [string index $first 0]

        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                error "$where: a second .subckt"
            }
            if {[llength $words] < 2} {
                error "$where: .subckt without a name"
            }
            dict set netlist name [lindex $words 1]
            foreach port [lrange $words 2 end] {
                if {[string first = $port] >= 0} {
                    error "$where: parameters on the .subckt line are not read: '$port'"
                }
                set node [spell netlist $port]
                if {$node in [dict get $netlist ports]} {
                    error "$where: port '$port' is listed twice"
                }
                dict lappend netlist ports $node
            }
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {
                error "$where: .ends without .subckt"
            }
            set state after
            continue
        }
        if {$first eq ".end"} {
            continue
        }
        if {$letter eq "."} {
            error "$where: unexpected card '[lindex $words 0]'"
        }
        if {$state ne "inside"} {
            error "$where: element outside the subcircuit: '$line'"
        }

        switch -- $letter {
            c - r {
                if {[llength $words] != 4} {
                    error "$where: '$line' should read NAME NODE NODE VALUE"
                }
                lassign $words name a b word
                if {[catch {number $word} value]} {
                    error "$where: $value"
                }
                set element [list $name [spell netlist $a] [spell netlist $b] $value]
                dict lappend netlist [expr {$letter eq "c" ? "caps" : "resistors"}] $element
            }
            x - m {
                dict lappend netlist devices [device netlist $words $where $line]
            }
            default {
                error "$where: element '[lindex $words 0]' is not read"
            }
        }
    }
    if {$state eq "before"} {
        error "$path: no .subckt"
    }
    if {$state eq "inside"} {
        error "$path: .subckt [dict get $netlist name] has no .ends"
    }
    return $netlist
}

# Lower-case key of a node, remembering its first spelling.
proc netlist::spell {var word} {
    upvar 1 $var netlist
    set node [string tolower $word]
    if {![dict exists $netlist spelling $node]} {
        dict set netlist spelling $node $word
    }
    return $node
}

# One X or M line: nodes, then the model, then name=value parameters.
proc netlist::device {var words where line} {
    upvar 1 $var netlist
    set name [lindex $words 0]
    set rest [lrange $words 1 end]
    set split [lsearch -glob $rest *=*]
    if {$split < 0} {
        set split [llength $rest]
    }
    set model [lindex $rest [expr {$split - 1}]]
    set nodes [lrange $rest 0 [expr {$split - 2}]]
    set params [lrange $rest $split end]
    if {$split < 2} {
        error "$where: '$line' has no nodes or no model"
    }
    if {[string first = $model] >= 0} {
        error "$where: '$line' has no model"
    }
    foreach param $params {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $param]} {
            error "$where: '$param' is not a name=value parameter"
        }
    }
    set keys {}
    foreach word $nodes {
        lappend keys [spell netlist $word]
    }
    return [dict create name $name model [string tolower $model] nodes $keys \
                params $params line $where]
}

# A numeric parameter of a device, or DEFAULT when it is absent.
proc netlist::param {device key {default ""}} {
    foreach param [dict get $device params] {
        lassign [split $param =] name word
        if {[string equal -nocase $name $key]} {
            if {[catch {number $word} value]} {
                error "[dict get $device line]: $key of [dict get $device name]: $value"
            }
            return $value
        }
    }
    if {$default eq ""} {
        error "[dict get $device line]: [dict get $device name] has no $key"
    }
    return $default
}

# The capacitances of a Magic .ext file, in F. Names that equiv lines join
# map to one root. Returns a dict of
#   roots      every name -> its root
#   caps       {root root} -> coupling, both orders
#   substrate  root -> capacitance to substrate
# Magic writes both in attofarads.
proc netlist::ext_read {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set roots {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match "equiv *" $line]} {
            if {![regexp {^equiv\s+"([^"]+)"\s+"([^"]+)"\s*$} $line -> a b]} {
                error "$path:$number: equiv line not read: '$line'"
            }
            set a [root $roots [string tolower $a]]
            set b [root $roots [string tolower $b]]
            if {$a ne $b} {
                dict set roots $b $a
            }
        }
    }

    set caps {}
    set substrate {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match "cap *" $line]} {
            if {![regexp {^cap\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)\s*$} $line -> a b word]
                || ![string is double -strict $word]} {
                error "$path:$number: cap line not read: '$line'"
            }
            set a [root $roots [string tolower $a]]
            set b [root $roots [string tolower $b]]
            foreach key [list [list $a $b] [list $b $a]] {
                set sum [expr {$word * 1e-18}]
                if {[dict exists $caps $key]} {
                    set sum [expr {$sum + [dict get $caps $key]}]
                }
                dict set caps $key $sum
            }
        } elseif {[string match "node *" $line]} {
            if {![regexp {^node\s+"([^"]+)"\s+\S+\s+(\S+)\s} $line -> a word]
                || ![string is double -strict $word]} {
                error "$path:$number: node line not read: '$line'"
            }
            dict set substrate [root $roots [string tolower $a]] [expr {$word * 1e-18}]
        }
    }
    set names {}
    foreach name [concat [dict keys $roots] [dict keys $substrate]] {
        dict set names $name [root $roots $name]
    }
    return [dict create roots $names caps $caps substrate $substrate]
}

proc netlist::root {roots name} {
    while {[dict exists $roots $name]} {
        set name [dict get $roots $name]
    }
    return $name
}

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------

proc netlist::kind {model} {
    switch -regexp -- $model {
        {^sg13_(hv|lv)_[np]mos$}        {return mos}
        {^(rppd|rsil|rhigh)$}           {return res}
        {^(cap_cmim|cap_rfcmim)$}       {return cap}
        default                         {return other}
    }
}

# Node orders under which a device is the same device: source and drain of a
# MOS, the two ends of a resistor. A MIM keeps its top plate first.
proc netlist::orders {kind count} {
    set identity {}
    for {set i 0} {$i < $count} {incr i} {
        lappend identity $i
    }
    switch -- $kind {
        mos {
            if {$count == 4} {
                return [list $identity {2 1 0 3}]
            }
        }
        res {
            if {$count >= 2} {
                return [list $identity [lreplace $identity 0 1 1 0]]
            }
        }
    }
    return [list $identity]
}

proc netlist::shorted {device} {
    return [expr {[llength [lsort -unique [dict get $device nodes]]] == 1}]
}

# Size class and amount of a device. Parallel devices of one class add their
# amounts: the total width w*m of a MOS, the count m of anything else. A MOS's
# class holds its length, other devices' classes hold every sizing parameter.
proc netlist::size {device} {
    set model [dict get $device model]
    set kind [kind $model]
    set m [param $device m 1]
    if {$kind eq "mos"} {
        set l [param $device l]
        set w [param $device w]
        return [list "$model l=[format %.6g [expr {$l * 1e6}]]u" [expr {$w * $m}]]
    }
    set class $model
    foreach param [lsort -dictionary [dict get $device params]] {
        lassign [split $param =] name word
        if {[string equal -nocase $name m]} continue
        lappend class "[string tolower $name]=[format %.6g [param $device $name]]"
    }
    return [list [join $class " "] $m]
}

# Parallel devices merged and shorted ones dropped. Returns a list of dicts:
# kind class amount nodes names.
proc netlist::merged {netlist} {
    set groups {}
    foreach device [dict get $netlist devices] {
        if {[shorted $device]} continue
        set kind [kind [dict get $device model]]
        lassign [size $device] class amount
        set nodes [dict get $device nodes]
        set best ""
        foreach order [orders $kind [llength $nodes]] {
            set candidate [lmap i $order {lindex $nodes $i}]
            if {$best eq "" || [string compare $candidate $best] < 0} {
                set best $candidate
            }
        }
        set key [list $class $best]
        if {[dict exists $groups $key]} {
            set entry [dict get $groups $key]
            dict set entry amount [expr {[dict get $entry amount] + $amount}]
            dict lappend entry names [dict get $device name]
            dict set groups $key $entry
        } else {
            dict set groups $key [dict create kind $kind class $class amount $amount \
                                      nodes $best names [list [dict get $device name]]]
        }
    }
    return [dict values $groups]
}

# ---------------------------------------------------------------------------
# pairing
# ---------------------------------------------------------------------------

# Pairs the nets of netlist A with those of netlist B through their devices,
# starting from the ports that both name. A merged device of A is matched
# when exactly one unmatched device of B has its class, its amount within
# TOLERANCE and terminals that agree with the nets paired so far, and when
# that device allows one pairing only of the nets still open. This repeats
# until nothing more is matched. With LOOSE set, a second round then matches
# the devices left on their model alone, which names the nets of a layout
# whose sizes lag the schematic. Returns a dict of
#   nets     net of A -> net of B
#   devices  list of {names in A} {names in B}
#   left_a   merged devices of A left unmatched
#   left_b   merged devices of B left unmatched
proc netlist::pair {a b {tolerance 0.01} {loose 0}} {
    set state [dict create forward {} backward {} matched {} \
                   left_a [merged $a] left_b [merged $b]]
    foreach port [dict get $a ports] {
        if {$port in [dict get $b ports]} {
            dict set state forward $port $port
            dict set state backward $port $port
        }
    }
    set state [match $state $tolerance]
    if {$loose} {
        set state [match $state ""]
    }
    dict with state {
        return [dict create nets $forward devices $matched left_a $left_a left_b $left_b]
    }
}

# One round of device matching, on sizes within TOLERANCE, or on the model
# alone when TOLERANCE is "".
proc netlist::match {state tolerance} {
    dict with state {}
    set found 1
    while {$found} {
        set found 0
        for {set i 0} {$i < [llength $left_a]} {incr i} {
            set device [lindex $left_a $i]
            set choices {}
            for {set j 0} {$j < [llength $left_b]} {incr j} {
                set other [lindex $left_b $j]
                if {$tolerance eq ""} {
                    if {[lindex [dict get $device class] 0] ne [lindex [dict get $other class] 0]} continue
                } else {
                    if {[dict get $device class] ne [dict get $other class]} continue
                    set x [dict get $device amount]
                    set y [dict get $other amount]
                    if {abs($x - $y) > $tolerance * max(abs($x), abs($y))} continue
                }
                set ways [ways $device $other $forward $backward]
                if {[llength $ways]} {
                    lappend choices [list $j $ways]
                }
            }
            if {[llength $choices] != 1} continue
            lassign [lindex $choices 0] j ways
            if {[llength $ways] != 1} continue

            dict for {x y} [lindex $ways 0] {
                dict set forward $x $y
                dict set backward $y $x
            }
            lappend matched [list [dict get $device names] [dict get [lindex $left_b $j] names]]
            set left_a [lreplace $left_a $i $i]
            set left_b [lreplace $left_b $j $j]
            incr i -1
            set found 1
        }
    }
    return [dict create forward $forward backward $backward matched $matched \
                left_a $left_a left_b $left_b]
}

# The distinct pairings of open nets under which device A can be device B.
proc netlist::ways {device other forward backward} {
    set nodes_a [dict get $device nodes]
    set nodes_b [dict get $other nodes]
    if {[llength $nodes_a] != [llength $nodes_b]} {
        return {}
    }
    set result {}
    foreach order [orders [dict get $device kind] [llength $nodes_a]] {
        set new {}
        set back {}
        set ok 1
        foreach x $nodes_a i $order {
            set y [lindex $nodes_b $i]
            if {[dict exists $forward $x]} {
                set ok [expr {[dict get $forward $x] eq $y}]
            } elseif {[dict exists $backward $y]} {
                set ok 0
            } elseif {[dict exists $new $x] || [dict exists $back $y]} {
                set ok [expr {[dict exists $new $x] && [dict get $new $x] eq $y}]
            } else {
                dict set new $x $y
                dict set back $y $x
            }
            if {!$ok} break
        }
        if {$ok} {
            set key [lsort -stride 2 $new]
            if {$key ni $result} {
                lappend result $key
            }
        }
    }
    return $result
}

# Nets that no device touches, such as dummy poly or a loose metal piece.
proc netlist::floating {netlist} {
    set on {}
    foreach device [merged $netlist] {
        foreach node [dict get $device nodes] {
            dict set on $node 1
        }
    }
    set result {}
    foreach cap [dict get $netlist caps] {
        foreach node [lrange $cap 1 2] {
            if {$node ne "0" && ![dict exists $on $node] && $node ni $result} {
                lappend result $node
            }
        }
    }
    return $result
}

# Net -> partner -> summed capacitance. Caps with both ends on one net hold
# no charge and are left out.
proc netlist::couplings {netlist} {
    set result {}
    foreach cap [dict get $netlist caps] {
        lassign $cap name x y value
        if {$x eq $y} continue
        foreach {p q} [list $x $y $y $x] {
            set sum $value
            if {[dict exists $result $p $q]} {
                set sum [expr {$sum + [dict get $result $p $q]}]
            }
            dict set result $p $q $sum
        }
    }
    return $result
}

# Net -> total parasitic capacitance, to ground and to every other net.
proc netlist::totals {netlist} {
    set result {}
    dict for {net partners} [couplings $netlist] {
        if {$net eq "0"} continue
        dict set result $net [::tcl::mathop::+ 0.0 {*}[dict values $partners]]
    }
    return $result
}

# Pairs the floating nets left open by their couplings to nets already
# paired. A net of A and one of B are paired when each is the other's nearest
# and their couplings differ by at most LIMIT of the larger total. Returns the
# extended net map.
proc netlist::pair_floating {a b forward {limit 0.1}} {
    set backward {}
    dict for {x y} $forward {
        dict set backward $y $x
    }
    set couple_a [couplings $a]
    set couple_b [couplings $b]
    set open_a [lmap net [floating $a] {expr {[dict exists $forward $net] ? [continue] : $net}}]
    set open_b [lmap net [floating $b] {expr {[dict exists $backward $net] ? [continue] : $net}}]

    while 1 {
        set nearest_a {}
        set nearest_b {}
        foreach x $open_a {
            set sign_a [signature $couple_a $x $forward]
            foreach y $open_b {
                set sign_b [signature $couple_b $y $backward 1]
                set distance [distance $sign_a $sign_b \
                                  [total $couple_a $x] [total $couple_b $y]]
                if {$distance eq ""} continue
                if {![dict exists $nearest_a $x] || $distance < [lindex [dict get $nearest_a $x] 1]} {
                    dict set nearest_a $x [list $y $distance]
                }
                if {![dict exists $nearest_b $y] || $distance < [lindex [dict get $nearest_b $y] 1]} {
                    dict set nearest_b $y [list $x $distance]
                }
            }
        }
        set added 0
        dict for {x best} $nearest_a {
            lassign $best y distance
            if {$distance <= $limit && [lindex [dict get $nearest_b $y] 0] eq $x} {
                dict set forward $x $y
                dict set backward $y $x
                set open_a [lsearch -all -inline -exact -not $open_a $x]
                set open_b [lsearch -all -inline -exact -not $open_b $y]
                incr added
            }
        }
        if {!$added} break
    }
    return $forward
}

# Couplings of NET to nets already paired, keyed by B's names. OWN is set
# when the map's keys are already B's names.
proc netlist::signature {couplings net map {own 0}} {
    set result {}
    if {![dict exists $couplings $net]} {
        return $result
    }
    dict for {partner value} [dict get $couplings $net] {
        if {$partner eq "0"} {
            dict set result 0 $value
        } elseif {[dict exists $map $partner]} {
            dict set result [expr {$own ? $partner : [dict get $map $partner]}] $value
        }
    }
    return $result
}

proc netlist::total {couplings net} {
    if {![dict exists $couplings $net]} {
        return 0.0
    }
    return [::tcl::mathop::+ 0.0 {*}[dict values [dict get $couplings $net]]]
}

# Summed difference of two signatures over the larger total, or "" when
# neither couples to a paired net.
proc netlist::distance {sign_a sign_b total_a total_b} {
    set keys [lsort -unique [concat [dict keys $sign_a] [dict keys $sign_b]]]
    set known 0.0
    set difference 0.0
    foreach key $keys {
        set x [expr {[dict exists $sign_a $key] ? [dict get $sign_a $key] : 0.0}]
        set y [expr {[dict exists $sign_b $key] ? [dict get $sign_b $key] : 0.0}]
        set known [expr {$known + $x + $y}]
        set difference [expr {$difference + abs($x - $y)}]
    }
    set scale [expr {max($total_a, $total_b)}]
    if {$known <= 0 || $scale <= 0} {
        return ""
    }
    return [expr {$difference / $scale}]
}

# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

# Compares the total capacitance on each net of OWN with that of REF, after
# pairing the nets by devices and then the floating ones by couplings. A net
# must agree within TOLERANCE of REF's total, and a net or a device on one
# side only is an error.
# Returns a dict of
#   rows     list of {own_net ref_net own_total ref_total deviation}
#   errors   list of messages, empty when the two agree
#   worst    the row of the largest deviation
#   counts   dict: devices (nets paired by devices), couplings, same_name
proc netlist::compare {own ref {tolerance 0.01}} {
    set pairing [pair $own $ref]
    set by_devices [dict size [dict get $pairing nets]]
    set map [pair_floating $own $ref [dict get $pairing nets]]
    set errors {}

    foreach {side key} {own left_a ref left_b} {
        foreach device [dict get $pairing $key] {
            lappend errors "$side device [join [dict get $device names] ,] ([dict get $device class]\
                on [join [dict get $device nodes]]) has no counterpart"
        }
    }

    set totals_own [totals $own]
    set totals_ref [totals $ref]
    set mapped {}
    set rows {}
    set worst {}
    set same 0
    dict for {x y} $map {
        dict set mapped $y 1
        set c_own [expr {[dict exists $totals_own $x] ? [dict get $totals_own $x] : 0.0}]
        set c_ref [expr {[dict exists $totals_ref $y] ? [dict get $totals_ref $y] : 0.0}]
        if {$c_ref > 0} {
            set deviation [expr {abs($c_own - $c_ref) / $c_ref}]
        } elseif {$c_own > 0} {
            set deviation Inf
        } else {
            set deviation 0.0
        }
        set row [list [dict get $own spelling $x] [dict get $ref spelling $y] $c_own $c_ref $deviation]
        lappend rows $row
        if {$worst eq "" || $deviation > [lindex $worst 4]} {
            set worst $row
        }
        if {$deviation > $tolerance} {
            lappend errors [format "net %s (%s in ref): %.4g fF against %.4g fF, %.2f %% off" \
                                {*}[lrange $row 0 1] [expr {$c_own * 1e15}] [expr {$c_ref * 1e15}] \
                                [expr {$deviation * 100}]]
        }
        if {$x eq $y} {
            incr same
        }
    }

    foreach {side netlist totals seen} [list own $own $totals_own $map ref $ref $totals_ref $mapped] {
        foreach net [nets $netlist] {
            if {![dict exists $seen $net]} {
                set c [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
                lappend errors [format "net %s of %s (%.4g fF) has no counterpart" \
                                    [dict get $netlist spelling $net] $side [expr {$c * 1e15}]]
            }
        }
    }
    set counts [dict create devices $by_devices couplings [expr {[dict size $map] - $by_devices}] \
                    same_name $same]
    return [dict create rows $rows errors $errors worst $worst counts $counts]
}

# Every net of a netlist that a kept device or a capacitor touches.
proc netlist::nets {netlist} {
    set result {}
    foreach device [merged $netlist] {
        foreach node [dict get $device nodes] {
            dict set result $node 1
        }
    }
    foreach cap [dict get $netlist caps] {
        foreach node [lrange $cap 1 2] {
            dict set result $node 1
        }
    }
    dict unset result 0
    return [dict keys $result]
}

# ---------------------------------------------------------------------------
# own extraction
# ---------------------------------------------------------------------------

# Turns the netlist that ext2spice wrote with merging (RAW) into the
# project's extracted netlist of CELL at OUTPUT. FINGERS is the same cell
# written without merging and EXT the flat cell's .ext file.
#   - the .subckt takes CELL's name and the schematic's port order;
#   - couplings under 1 aF, which ext2spice prints as 0, get their values
#     back from the .ext file;
#   - devices with every terminal on one net (shorted dummies) are dropped;
#   - a merged MOS gets the mean junction areas and perimeters of its
#     fingers, where ext2spice repeats those of the first finger m times;
#   - every MOS gets pre_layout=0, because the kit's model otherwise adds
#     its own estimate of the overlap and fringe capacitance that the
#     extraction already holds;
#   - nets that the devices pair with the schematic's take its names;
#   - floating nets (metal on no device) are kept as they are, with their
#     capacitance, and counted for the log;
#   - capacitors are sorted by their nets, because ext2spice writes them in
#     an order that changes from run to run.
# Returns a dict of counts for the log.
proc netlist::finish {raw fingers ext schematic cell output} {
    set netlist [read $raw]
    set reference [read $schematic]
    # Magic reads every label of the GDS as a port, so the layout's list also
    # holds the labelled inner nets. Each schematic port must be among them,
    # and the .subckt line takes only those.
    set ports [dict get $reference ports]
    set missing [lmap p $ports {expr {$p in [dict get $netlist ports] ? [continue] : $p}}]
    if {[llength $missing]} {
        error "layout ports ([join [lmap p [dict get $netlist ports] {dict get $netlist spelling $p}]])\
               lack the schematic's [join [lmap p $missing {dict get $reference spelling $p}]]"
    }
    dict set netlist ports $ports

    # small couplings
    set ext [ext_read $ext]
    set restored 0
    set used {}
    set caps {}
    foreach cap [dict get $netlist caps] {
        lassign $cap name x y value
        if {$value == 0} {
            lset cap 3 [small $ext $x $y used]
            incr restored
        }
        lappend caps $cap
    }
    dict set netlist caps $caps

    # shorted dummies
    set kept {}
    set dropped 0
    foreach device [dict get $netlist devices] {
        if {[shorted $device]} {
            incr dropped
        } else {
            lappend kept $device
        }
    }

    # junction areas
    set kept [junctions $kept [read $fingers]]
    dict set netlist devices $kept

    # schematic names
    set map [dict get [pair $netlist $reference 0.01 1] nets]
    set names {}
    set taken {}
    dict for {node spelling} [dict get $netlist spelling] {
        if {[dict exists $map $node]} {
            set name [dict get $reference spelling [dict get $map $node]]
        } else {
            set name [string map {# ""} $spelling]
        }
        if {[dict exists $taken [string tolower $name]]} {
            error "two nets would both be called $name"
        }
        dict set taken [string tolower $name] 1
        dict set names $node $name
    }
    dict set names 0 0

    # output
    set lines [list "* $cell, extracted flat by Magic with parallel devices merged into m" \
                    "* written by extract/extract.tcl from build/gds/$cell.gds; do not edit" \
                    ".subckt $cell [join [lmap p $ports {dict get $reference spelling $p}]]"]
    foreach device $kept {
        lappend lines [join [list [dict get $device name] \
                                 {*}[lmap n [dict get $device nodes] {dict get $names $n}] \
                                 [dict get $device model] {*}[dict get $device params]]]
    }
    set sorted {}
    foreach cap $caps {
        lassign $cap name x y value
        lappend sorted [list {*}[lsort -dictionary [list [dict get $names $x] [dict get $names $y]]] $value]
    }
    set index 0
    foreach cap [lsort -dictionary -index 0 [lsort -dictionary -index 1 $sorted]] {
        lappend lines [format "C%d %s %s %.9g" $index {*}$cap]
        incr index
    }
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor name x y value
        lappend lines [format "%s %s %s %.9g" $name [dict get $names $x] [dict get $names $y] $value]
    }
    set floating {}
    foreach net [floating $netlist] {
        if {$net ni $ports} {
            lappend floating [dict get $names $net]
        }
    }
    lappend lines ".ends $cell"

    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel

    set mos 0
    foreach device $kept {
        if {[kind [dict get $device model]] eq "mos"} {
            incr mos
        }
    }
    return [dict create devices [llength $kept] mos $mos dropped $dropped restored $restored \
                renamed [dict size $map] open [expr {[llength [nets $netlist]] - [dict size $map]}] \
                floating [llength $floating]]
}

# The value of a capacitor that ext2spice printed as 0: the coupling between
# the two nets in the .ext file, or else one net's capacitance to substrate.
# USED keeps each value from being taken twice.
proc netlist::small {ext x y var} {
    upvar 1 $var used
    set roots [dict get $ext roots]
    set a [expr {[dict exists $roots $x] ? [dict get $roots $x] : $x}]
    set b [expr {[dict exists $roots $y] ? [dict get $roots $y] : $y}]
    set key [list $a $b]
    if {[dict exists $ext caps $key] && ![dict exists $used $key]} {
        dict set used $key 1
        dict set used [list $b $a] 1
        return [dict get $ext caps $key]
    }
    foreach node [list $a $b] {
        set value [expr {[dict exists $ext substrate $node] ? [dict get $ext substrate $node] : 0}]
        if {$value > 0 && $value < 1e-18 && ![dict exists $used $node]} {
            dict set used $node 1
            return $value
        }
    }
    error "a capacitor between $x and $y is 0 in the SPICE file and has no value in the .ext file"
}

# The MOS DEVICES of a merged netlist with ad, as, pd and ps set to the mean
# of the parallel fingers in the unmerged netlist FINGERS, taken on each
# device's own drain and source nets, and with pre_layout=0. The number of
# fingers must equal the devices' m.
proc netlist::junctions {devices fingers} {
    set totals {}
    foreach finger [dict get $fingers devices] {
        if {[kind [dict get $finger model]] ne "mos" || [shorted $finger]} continue
        lassign [dict get $finger nodes] d g s b
        set key [finger_key $finger]
        set m [param $finger m 1]
        add totals [list $key count] $m
        foreach net [list $d $s] area {ad as} perimeter {pd ps} {
            add totals [list $key area $net] [expr {$m * [param $finger $area 0]}]
            add totals [list $key perimeter $net] [expr {$m * [param $finger $perimeter 0]}]
        }
    }

    set counts {}
    foreach device $devices {
        if {[kind [dict get $device model]] eq "mos"} {
            add counts [finger_key $device] [param $device m 1]
        }
    }

    set result {}
    foreach device $devices {
        if {[kind [dict get $device model]] ne "mos"} {
            lappend result $device
            continue
        }
        set key [finger_key $device]
        set count [expr {[dict exists $totals [list $key count]] ? [dict get $totals [list $key count]] : 0}]
        if {abs($count - [dict get $counts $key]) > 1e-9} {
            error [format "%s (%s) stands for %g fingers, but the unmerged netlist holds %g" \
                       [dict get $device name] [join $key] [dict get $counts $key] $count]
        }
        lassign [dict get $device nodes] d g s b
        set share [expr {$d eq $s ? 2.0 * $count : $count}]
        set params {}
        foreach param [dict get $device params] {
            lassign [split $param =] name
            set lower [string tolower $name]
            set net [expr {$lower in {ad pd} ? $d : $s}]
            set kind [expr {$lower in {ad as} ? "area" : "perimeter"}]
            if {$lower in {ad as pd ps}} {
                set value [dict get $totals [list $key $kind $net]]
                set param [format "%s=%.6g" $name [expr {$value / $share}]]
            }
            lappend params $param
        }
        if {[lsearch -glob -nocase $params pre_layout=*] < 0} {
            lappend params pre_layout=0
        }
        dict set device params $params
        lappend result $device
    }
    return $result
}

# Model, w, l, gate, bulk and the drain and source as a set: what parallel
# fingers share.
proc netlist::finger_key {device} {
    lassign [dict get $device nodes] d g s b
    return [list [dict get $device model] [format %.6g [param $device w]] \
                [format %.6g [param $device l]] $g $b [lsort [list $d $s]]]
}

# Adds VALUE to the number under KEY of the dict in VAR, from 0.
proc netlist::add {var key value} {
    upvar 1 $var table
    if {[dict exists $table $key]} {
        set value [expr {[dict get $table $key] + $value}]
    }
    dict set table $key $value
}
