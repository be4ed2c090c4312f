#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# spectrum.tcl -- spectrum plot of an sndr record
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] sndr.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches tables.tcl]

# The family is one installed font, not sans-serif or a list, because the
# SVG renderer built into ImageMagick takes it as a single font name and
# stops with "unable to read font" on anything else.
namespace eval plot {
    variable left    80
    variable top     60
    variable width   800
    variable height  400
    variable right   40
    variable bottom  70
    variable floor   -160.0
    variable step    20.0
    variable font    {font-family="DejaVu Sans"}
}

# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------

# FS is taken as given, and the time column is not checked against it.
proc read_bits {path} {
    lassign [record $path] times bits
    return [lmap bit $bits {expr {double($bit)}}]
}

# ---------------------------------------------------------------------------
# scale
# ---------------------------------------------------------------------------

# A sine of amplitude a on its bin reads |X| = a N/4 under the periodic Hann
# window (N/2 times the coherent gain of 0.5), so N/4 is 0 dBFS. Bins below
# the plot floor, zero included, are held at the floor because log10(0)
# raises an error.
proc dbfs {magnitude} {
    set full [expr {$sndr::points / 4.0}]
    if {$magnitude <= $full * pow(10, $plot::floor / 20)} {
        return $plot::floor
    }
    return [expr {20 * log10($magnitude / $full)}]
}

proc plot::x {frequency low high} {
    variable left
    variable width
    expr {$left + $width * log10($frequency / $low) / log10($high / $low)}
}

proc plot::y {level} {
    variable top
    variable height
    variable floor
    set level [expr {min(0.0, max($floor, $level))}]
    expr {$top + $height * $level / $floor}
}

proc plot::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

proc plot::hertz {frequency} {
    if {$frequency >= 1e3} {
        return "[format %g [expr {$frequency / 1e3}]]k"
    }
    format %g $frequency
}

# ---------------------------------------------------------------------------
# points
# ---------------------------------------------------------------------------

proc plot::points {levels fs edge} {
    variable left
    set bin   [expr {$fs / $sndr::points}]
    set low   $bin
    set high  [expr {$fs / 2}]
    set last  [expr {$sndr::points / 2}]
    set trace {}

    # in-band bins
    for {set k 1} {$k <= $edge} {incr k} {
        lappend trace [x [expr {$k * $bin}] $low $high] [y [lindex $levels $k]]
    }

    # largest bin a pixel column
    set column -1
    set best   {}
    for {set k [expr {$edge + 1}]} {$k <= $last} {incr k} {
        set position [x [expr {$k * $bin}] $low $high]
        set here     [expr {int(floor($position - $left))}]
        set level    [lindex $levels $k]
        if {$here != $column} {
            if {[llength $best]} {
                lappend trace {*}$best
            }
            set column $here
            set best   [list $position [y $level]]
            set peak   $level
        } elseif {$level > $peak} {
            set best [list $position [y $level]]
            set peak $level
        }
    }
    if {[llength $best]} {
        lappend trace {*}$best
    }

    join [lmap {px py} $trace {format %.1f,%.1f $px $py}] " "
}

# ---------------------------------------------------------------------------
# svg
# ---------------------------------------------------------------------------

# Stroke and fill are set on each element, not on a group, and with
# stroke-opacity. The SVG renderer built into ImageMagick starts from a
# stroke opacity of 0 and does not pass group attributes on, so a line
# would come out black or not at all.
proc plot::line {x1 y1 x2 y2 colour {width 1} {dash {}}} {
    set line [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f"} $x1 $y1 $x2 $y2]
    append line " fill=\"none\" stroke=\"$colour\" stroke-opacity=\"1\" stroke-width=\"$width\""
    if {$dash ne ""} {
        append line " stroke-dasharray=\"$dash\""
    }
    return "$line/>"
}

# The y axis label stays horizontal above the axis, because the same
# renderer turns rotated text the wrong way.
proc plot::text {x y size anchor content {colour black}} {
    variable font
    format {<text x="%.1f" y="%.1f" %s font-size="%d" text-anchor="%s" fill="%s">%s</text>} \
        $x $y $font $size $anchor $colour [escape $content]
}

proc plot::svg {levels fs edge title notes} {
    variable left
    variable top
    variable width
    variable height
    variable right
    variable bottom
    variable floor
    variable step
    set low    [expr {$fs / $sndr::points}]
    set high   [expr {$fs / 2}]
    set full   [expr {$left + $width + $right}]
    set tall   [expr {$top + $height + $bottom}]
    set base   [expr {$top + $height}]
    set end    [expr {$left + $width}]
    set middle [expr {$left + $width / 2}]
    set grey   "#c8c8c8"
    set red    "#c03020"
    set lines  {}

    lappend lines {<?xml version="1.0" encoding="UTF-8"?>}
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$full\" height=\"$tall\" viewBox=\"0 0 $full $tall\">"
    lappend lines "<rect x=\"0\" y=\"0\" width=\"$full\" height=\"$tall\" fill=\"white\"/>"

    # level grid
    for {set level 0.0} {$level >= $floor} {set level [expr {$level - $step}]} {
        set py [y $level]
        lappend lines [line $left $py $end $py $grey]
        lappend lines [text [expr {$left - 8}] [expr {$py + 5}] 13 end [format %.0f $level]]
    }

    # decade grid
    for {set decade [expr {pow(10, ceil(log10($low)))}]} {$decade <= $high} {set decade [expr {$decade * 10}]} {
        set px [x $decade $low $high]
        lappend lines [line $px $top $px $base $grey]
        lappend lines [text $px [expr {$base + 20}] 13 middle [hertz $decade]]
    }
    foreach frequency [list $low $high] {
        lappend lines [text [x $frequency $low $high] [expr {$base + 20}] 13 middle [hertz $frequency]]
    }

    # band edge
    set px [x [expr {$edge * $low}] $low $high]
    lappend lines [line $px $top $px $base $red 1.5 6,4]
    lappend lines [text [expr {$px + 5}] [expr {$base - 8}] 13 start \
        "band edge [format %g [expr {$edge * $low / 1e3}]] kHz" $red]

    # spectrum and frame
    lappend lines "<polyline points=\"[points $levels $fs $edge]\" fill=\"none\" stroke=\"#1f4e9c\" stroke-opacity=\"1\" stroke-width=\"1\"/>"
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"$width\" height=\"$height\" fill=\"none\" stroke=\"black\" stroke-opacity=\"1\" stroke-width=\"1\"/>"

    # title, notes and axis labels
    lappend lines [text $middle 24 16 middle $title]
    set py [expr {$top + 22}]
    foreach note $notes {
        lappend lines [text [expr {$end - 10}] $py 14 end $note]
        incr py 20
    }
    lappend lines [text $middle [expr {$base + 48}] 14 middle "Frequency (Hz)"]
    lappend lines [text 12 [expr {$top - 12}] 14 start "Magnitude (dBFS)"]

    lappend lines "</svg>"
    join $lines \n
}

# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

if {[llength $argv] < 3 || [llength $argv] > 4} {
    fail "usage: tclsh model/spectrum.tcl RECORD FS OUT.svg \[TITLE\]"
}
lassign $argv record fs out title
if {[llength $argv] < 4} {
    set title [file tail $record]
}

if {[catch {sndr::frequency $fs} fs]} {
    fail $fs
}
if {[catch {sndr::bins $fs} bins]} {
    fail $bins
}
lassign $bins tone edge

set bits       [read_bits $record]
set magnitudes [sndr::spectrum $bits]
set levels     [lmap magnitude $magnitudes {dbfs $magnitude}]

# tone peak
set peak  $plot::floor
set where $tone
for {set k [expr {$tone - 1}]} {$k <= $tone + 1} {incr k} {
    if {[lindex $levels $k] > $peak} {
        set peak  [lindex $levels $k]
        set where $k
    }
}
set hertz [expr {$where * $fs / $sndr::points}]

# of_record is of_spectrum on sndr::spectrum, so the spectrum already made
# is passed on rather than computed twice.
set status [catch {sndr::of_spectrum $magnitudes $fs} sndr]
if {$status} {
    set label "SNDR not computed ($sndr)"
} else {
    set label [format "SNDR %.2f dB" $sndr]
}
set notes [list $label [format "peak %.2f dBFS at %.0f Hz" $peak $hertz]]

if {[catch {
    set channel [open $out w]
    puts $channel [plot::svg $levels $fs $edge $title $notes]
    close $channel
} message]} {
    fail "$out: $message"
}

puts [format "tone_bin = %d" $tone]
puts [format "edge_bin = %d" $edge]
puts [format "peak_dbfs = %.3f" $peak]
puts [format "peak_hz = %.1f" $hertz]

# The plot is still written without an SNDR, because it is the first thing
# to look at when the tone is off its bin, but the run fails.
if {$status} {
    fail "SNDR: $sndr"
}
puts [format "sndr_db = %.3f" $sndr]
