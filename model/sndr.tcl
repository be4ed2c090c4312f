# ---------------------------------------------------------------------------
# sndr.tcl -- in-band SNDR of an 8192-sample record
# ---------------------------------------------------------------------------

# source model/sndr.tcl, then
#
#   sndr::tone_bin FS               bin nearest 1 kHz at clock FS (Hz)
#   sndr::edge_bin FS               bin nearest 4 kHz, the last one counted
#   sndr::read_record PATH          samples of a record file
#   sndr::spectrum SAMPLES          |X[k]|, k = 0 to N/2, of the windowed record
#   sndr::of_spectrum MAGNITUDES FS SNDR in dB from a spectrum made elsewhere
#   sndr::of_record SAMPLES FS      SNDR in dB of a record
#
# A record holds N = 8192 samples. It is multiplied by the periodic Hann
# window w[n] = 0.5 - 0.5 cos(2 pi n / N) and X[k] = sum w[n] x[n]
# exp(-2 pi j k n / N). The signal is bins tone-1 to tone+1, DC and its
# leakage (bins 0 and 1) are left out, and every other bin from 2 to the
# band edge is noise plus distortion.
#
# of_spectrum takes N/2 + 1 magnitudes |X[k]| of the same windowed record.
# A scale common to bins 2 to N/2 cancels, so the magnitudes of ngspice's
# fft (1/N at DC, 2/N on every other bin) give the same figure, provided
# that fft runs with specwindow=none on a record already windowed as
# above. Its own hanning window spans N - 1 steps and is the symmetric one.
#
# A record file has the header line "n dout" and then N lines "index
# value", indices 0 to N-1 in order. An index may be written as an integer
# or in exponent form (8.191000e+03, as wrdata writes it).

package require math::fourier

namespace eval sndr {
    variable points  8192
    variable tone    1000.0
    variable band    4000.0
    variable perfect 999.0
    variable window  {}
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ---------------------------------------------------------------------------
# numbers and bins
# ---------------------------------------------------------------------------

# decimal, within the double range
proc sndr::finite {word} {
    variable decimal
    if {![regexp $decimal $word]} {
        return 0
    }
    return [expr {abs(double($word)) <= 1.7976931348623157e308}]
}

# NaN, Inf or past the double range
proc sndr::infinite {word} {
    variable decimal
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $word]} {
        return 1
    }
    return [expr {[regexp $decimal $word] && ![finite $word]}]
}

proc sndr::frequency {fs} {
    if {![finite $fs] || $fs <= 0} {
        error "clock frequency '$fs' is not a positive finite number"
    }
    return [expr {double($fs)}]
}

proc sndr::tone_bin {fs} {
    variable points
    variable tone
    return [expr {round($tone * $points / [frequency $fs])}]
}

# The nearest bin rather than the one below, because 4 kHz falls exactly on
# a bin at the nominal clock and a clock measured a few ppm fast would lose
# that bin to floor().
proc sndr::edge_bin {fs} {
    variable points
    variable band
    return [expr {round($band * $points / [frequency $fs])}]
}

# Tone and edge bins, refused where the signal bins would reach bin 1 or
# the band would pass N/2.
proc sndr::bins {fs} {
    variable points
    set tone [tone_bin $fs]
    set edge [edge_bin $fs]
    if {$tone < 3} {
        error "fs = $fs Hz puts 1 kHz on bin $tone, and its bins would reach DC's (bins 0 and 1)"
    }
    if {$edge > $points / 2} {
        error "fs = $fs Hz puts 4 kHz on bin $edge, past bin [expr {$points / 2}]"
    }
    return [list $tone $edge]
}

# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------

proc sndr::check_record {samples} {
    variable points
    set count [llength $samples]
    if {$count != $points} {
        error "record holds $count samples, not $points"
    }
    set index 0
    foreach sample $samples {
        if {![finite $sample]} {
            error "sample $index is not a finite number: '$sample'"
        }
        incr index
    }
}

proc sndr::read_record {path} {
    variable points
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # trailing blank lines
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        error "$path: empty file"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {n dout}} {
        error "$path:1: the header should read 'n dout', not '[string trim [lindex $lines 0]]'"
    }

    set samples {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        lassign $words index value
        if {[llength $words] != 2 || ![finite $index] || $index != round(double($index))
                || !([finite $value] || [infinite $value])} {
            error "$path:$number: garbled line '[string trim $line]'"
        }
        set expected [llength $samples]
        set index [expr {round(double($index))}]
        if {$index < $expected} {
            error "$path:$number: index $index repeated"
        }
        if {$index > $expected} {
            error "$path:$number: index $expected missing"
        }
        if {![finite $value]} {
            error "$path:$number: sample $index is not finite: '$value'"
        }
        lappend samples $value
    }

    if {[llength $samples] != $points} {
        error "$path: [llength $samples] samples, not $points"
    }
    return $samples
}

# ---------------------------------------------------------------------------
# spectrum
# ---------------------------------------------------------------------------

proc sndr::window {} {
    variable points
    variable window
    if {![llength $window]} {
        for {set n 0} {$n < $points} {incr n} {
            lappend window [expr {0.5 - 0.5 * cos(2 * acos(-1) * $n / $points)}]
        }
    }
    return $window
}

# math::fourier::dft falls back to a plain DFT, minutes long at this size,
# for a length that is not a power of two. check_record holds N at 8192.
proc sndr::spectrum {samples} {
    variable points
    check_record $samples
    set windowed [lmap sample $samples weight [window] {expr {$weight * $sample}}]
    set magnitudes {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 [expr {$points / 2}]] {
        lassign $bin real imaginary
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }
    return $magnitudes
}

# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------

# A spectrum without noise in the band returns 999 dB, a finite number, so
# that a post script still prints a figure that parses.
proc sndr::of_spectrum {magnitudes fs} {
    variable points
    variable perfect
    set count [expr {$points / 2 + 1}]
    if {[llength $magnitudes] != $count} {
        error "spectrum holds [llength $magnitudes] bins, not $count (0 to [expr {$points / 2}])"
    }
    set k 0
    foreach magnitude $magnitudes {
        if {![finite $magnitude] || $magnitude < 0} {
            error "bin $k: magnitude '$magnitude' is not a finite number of 0 or more"
        }
        incr k
    }
    lassign [bins $fs] tone edge

    # signal and noise bins
    set signal  0.0
    set noise   0.0
    set top     0.0
    set spur    0.0
    set spurBin {}
    for {set k 2} {$k <= $edge} {incr k} {
        set power [expr {double([lindex $magnitudes $k]) ** 2}]
        if {abs($k - $tone) <= 1} {
            set signal [expr {$signal + $power}]
            set top    [expr {max($top, $power)}]
        } else {
            set noise [expr {$noise + $power}]
            if {$power > $spur} {
                set spur    $power
                set spurBin $k
            }
        }
    }

    # tone on its bin
    set low  [expr {$tone - 1}]
    set high [expr {$tone + 1}]
    if {$signal == 0} {
        error "no signal in bins $low to $high"
    }
    if {$spur >= $top} {
        error "tone off bin $tone: bin $spurBin is the largest in the band, outside bins $low to $high (fs = $fs Hz)"
    }

    if {$noise == 0} {
        return $perfect
    }
    return [expr {10 * log10($signal / $noise)}]
}

proc sndr::of_record {samples fs} {
    frequency $fs
    return [of_spectrum [spectrum $samples] $fs]
}
