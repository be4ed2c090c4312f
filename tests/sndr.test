# ---------------------------------------------------------------------------
# sndr.test -- SNDR of known records, spectra and record files
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model sndr.tcl]
source [file join $root tests cases sndr records.tcl]

set pi      [expr {acos(-1)}]
set points  8192
set nominal 1.024e6
set folder  [file join $root build tests sndr]
file delete -force $folder
file mkdir $folder

# ---------------------------------------------------------------------------
# hand figures
# ---------------------------------------------------------------------------

# A coherent tone a sin(2 pi p n / N) under the periodic Hann window has
# |X[p]| = aN/4 and |X[p-1]| = |X[p+1]| = aN/8, and nothing on any other bin
# (the window is 0.5 - 0.25 e^(j theta n) - 0.25 e^(-j theta n)). Its power
# is 1.5 (aN/4)^2 over the three bins, so
#
#   sine A = 0.5 on bin 8, spur b = A/1000 with all three bins counted:
#       SNDR = 20 log10(A/b) = 60 dB
#   spur on bin 2 or 32, two of its bins counted (1 or 33 is not):
#       SNDR = 60 + 10 log10(1.5/1.25) = 60.7918 dB
#   spur on bin 1 or 33, only its neighbour 2 or 32 counted:
#       SNDR = 60 + 10 log10(1.5/0.25) = 67.7815 dB
#   spur on bin 34 or above: nothing counted, the floor of the FFT only
#
# DC leaks into bins 0 and 1 only, so an offset leaves the figure as it is.

set inband  60.0
set twobins 60.7918
set onebin  67.7815

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

# offset + sum of a sin(2 pi k n / N) over PARTS {k a k a ...}
proc tones {parts {offset 0.0}} {
    set samples [lrepeat $::points $offset]
    foreach {bin amplitude} $parts {
        set step [expr {2 * $::pi * $bin / $::points}]
        set n 0
        set samples [lmap sample $samples {
            set value [expr {$sample + $amplitude * sin($step * $n)}]
            incr n
            set value
        }]
    }
    return $samples
}

# N/2 + 1 magnitudes, zero but on the bins of PARTS {k m k m ...}
proc peaks {parts} {
    set magnitudes [lrepeat [expr {$::points / 2 + 1}] 0.0]
    foreach {bin magnitude} $parts {
        lset magnitudes $bin $magnitude
    }
    return $magnitudes
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Park-Miller minimal standard generator and Box-Muller, so that the noise
# does not depend on the rand() of this Tcl.
namespace eval lcg {
    variable state 1
}

proc lcg::seed {value} {
    variable state
    set state $value
}

proc lcg::uniform {} {
    variable state
    set state [expr {(16807 * $state) % 2147483647}]
    return [expr {$state / 2147483647.0}]
}

proc lcg::gaussians {count sigma} {
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {$sigma * sqrt(-2 * log([uniform]))}]
        set angle  [expr {2 * $::pi * [uniform]}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

proc add {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

# equal lengths and equal values, compared as numbers
proc same {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {$x != $y} {
            return 0
        }
    }
    return 1
}

# ---------------------------------------------------------------------------
# bins from the clock
# ---------------------------------------------------------------------------

# 1000 N / fs and 4000 N / fs: 8 and 32 at 1.024 MHz, 10 and 40 at
# 819.2 kHz, 6.67 and 26.67 at 1.2288 MHz (nearest 7 and 27).
test sndr-1.1 {1.024 MHz: tone bin 8, edge bin 32} -body {
    list [sndr::tone_bin 1.024e6] [sndr::edge_bin 1.024e6]
} -result {8 32}

test sndr-1.2 {819.2 kHz: tone bin 10, edge bin 40} -body {
    list [sndr::tone_bin 819.2e3] [sndr::edge_bin 819.2e3]
} -result {10 40}

test sndr-1.3 {1.2288 MHz: tone bin 7, edge bin 27} -body {
    list [sndr::tone_bin 1.2288e6] [sndr::edge_bin 1.2288e6]
} -result {7 27}

test sndr-1.4 {a clock 10 ppm either side of 1.024 MHz keeps bins 8 and 32} -body {
    list [sndr::tone_bin 1.02401e6] [sndr::edge_bin 1.02401e6] \
         [sndr::tone_bin 1.02399e6] [sndr::edge_bin 1.02399e6]
} -result {8 32 8 32}

test sndr-1.5 {a clock that is not a positive finite number fails} -body {
    lmap fs {0 -1.024e6 abc Inf NaN 1.024meg {}} {
        catch {sndr::tone_bin $fs} message
        string match "clock frequency * is not a positive finite number" $message
    }
} -result {1 1 1 1 1 1 1}

# fs = 8192000/3 puts the tone on bin 3 (bins 2 to 4) and the edge on 12;
# tone 1, spur 0.01 on bin 10 is 40 dB. fs = 8192000/2.4 puts it on bin 2.
test sndr-1.6 {tone on bin 3 is the lowest accepted} -body {
    near [sndr::of_spectrum [peaks {3 1.0 10 0.01}] [expr {8192000 / 3.0}]] 40.0 1e-9
} -result ok

test sndr-1.7 {tone on bin 2 fails} -body {
    sndr::of_spectrum [peaks {2 1.0 10 0.01}] [expr {8192000 / 2.4}]
} -returnCodes error -match glob -result {*puts 1 kHz on bin 2,*}

# fs = 8000 Hz: tone bin 1024, edge 4096 = N/2, and a spur on bin 4096 is
# counted. fs = 7999 Hz: 4000 N / fs = 4096.5, edge bin 4097.
test sndr-1.8 {edge on bin N/2 is the highest accepted, and counted} -body {
    near [sndr::of_spectrum [peaks {1024 1.0 4096 0.01}] 8000] 40.0 1e-9
} -result ok

test sndr-1.9 {edge past bin N/2 fails} -body {
    sndr::of_spectrum [peaks {1024 1.0 4096 0.01}] 7999
} -returnCodes error -match glob -result {*puts 4 kHz on bin 4097, past bin 4096}

# ---------------------------------------------------------------------------
# bin arithmetic on given spectra
# ---------------------------------------------------------------------------

test sndr-2.1 {a spur above the tone and larger than it fails} -body {
    sndr::of_spectrum [peaks {8 1.0 12 2.0}] $nominal
} -returnCodes error -match glob -result {tone off bin 8: bin 12 is the largest*}

test sndr-2.2 {a spur below the tone and larger than it fails} -body {
    sndr::of_spectrum [peaks {8 1.0 4 2.0}] $nominal
} -returnCodes error -match glob -result {tone off bin 8: bin 4 is the largest*}

test sndr-2.3 {a spur equal to the tone fails} -body {
    sndr::of_spectrum [peaks {8 1.0 20 1.0}] $nominal
} -returnCodes error -match glob -result {tone off bin 8: bin 20*}

# 10 log10(1 / 0.99^2) = 0.0873 dB
test sndr-2.4 {a spur just under the tone passes} -body {
    near [sndr::of_spectrum [peaks {8 1.0 20 0.99}] $nominal] 0.0873 1e-4
} -result ok

# signal 1^2 + 0.5^2 on bins 9 and 8, noise 0.01^2: 10 log10(1.25e4) = 40.9691 dB
test sndr-2.5 {the largest bin on a neighbour of the tone passes} -body {
    near [sndr::of_spectrum [peaks {8 0.5 9 1.0 20 0.01}] $nominal] 40.9691 1e-4
} -result ok

test sndr-2.6 {larger bins 0, 1 and 33 are outside the band} -body {
    near [sndr::of_spectrum [peaks {0 100.0 1 50.0 8 1.0 20 0.01 33 7.0}] $nominal] 40.0 1e-9
} -result ok

# 1 against 0.01^2 on bin 2 and 0.02^2 on bin 32: 10 log10(1 / 5e-4) = 33.0103 dB
test sndr-2.7 {bins 2 and 32 are counted} -body {
    near [sndr::of_spectrum [peaks {8 1.0 2 0.01 32 0.02}] $nominal] 33.0103 1e-4
} -result ok

test sndr-2.8 {no signal fails} -body {
    sndr::of_spectrum [peaks {}] $nominal
} -returnCodes error -result {no signal in bins 7 to 9}

test sndr-2.9 {no noise gives 999 dB} -body {
    sndr::of_spectrum [peaks {7 0.5 8 1.0 9 0.5}] $nominal
} -result 999.0

test sndr-3.1 {a spectrum of N/2 bins fails} -body {
    sndr::of_spectrum [lrange [peaks {8 1.0}] 0 end-1] $nominal
} -returnCodes error -result {spectrum holds 4096 bins, not 4097 (0 to 4096)}

test sndr-3.2 {a spectrum of N/2 + 2 bins fails} -body {
    sndr::of_spectrum [concat [peaks {8 1.0}] 0.0] $nominal
} -returnCodes error -result {spectrum holds 4098 bins, not 4097 (0 to 4096)}

test sndr-3.3 {a negative, non-finite or garbled magnitude fails} -body {
    lmap bad {-0.01 NaN Inf 1e400 0.5x {}} {
        catch {sndr::of_spectrum [peaks [list 8 1.0 20 $bad]] $nominal} message
        set message
    }
} -result [lmap bad {-0.01 NaN Inf 1e400 0.5x {}} {
    string cat "bin 20: magnitude '$bad' is not a finite number of 0 or more"
}]

# ---------------------------------------------------------------------------
# records through the FFT
# ---------------------------------------------------------------------------

set sine [tones {8 0.5}]

# |X[8]| = AN/4 = 1024, |X[7]| = |X[9]| = AN/8 = 512, other bins empty
test sndr-4.1 {spectrum of a sine at -6 dBFS: 512, 1024, 512 on bins 7 to 9} -body {
    set magnitudes [sndr::spectrum $sine]
    set result [list [llength $magnitudes]]
    foreach k {7 8 9} {
        lappend result [format %.6f [lindex $magnitudes $k]]
    }
    set rest 0.0
    for {set k 0} {$k <= 4096} {incr k} {
        if {$k < 7 || $k > 9} {
            set rest [expr {max($rest, [lindex $magnitudes $k])}]
        }
    }
    lappend result [expr {$rest < 1e-6}]
} -result {4097 512.000000 1024.000000 512.000000 1}

test sndr-4.2 {a pure sine on bin 8 at -6 dBFS reads above 120 dB} -body {
    expr {[sndr::of_record $sine $nominal] > 120}
} -result 1

# The same record under the symmetric window, 0.5 - 0.5 cos(2 pi n / (N-1)),
# through the same bin arithmetic. Its floor is near 86 dB.
test sndr-4.3 {the symmetric window reads the pure sine below 100 dB} -body {
    set n -1
    set windowed [lmap x $sine {
        incr n
        expr {$x * (0.5 - 0.5 * cos(2 * $pi * $n / ($points - 1)))}
    }]
    set magnitudes [lmap bin [lrange [math::fourier::dft $windowed] 0 [expr {$points / 2}]] {
        expr {hypot([lindex $bin 0], [lindex $bin 1])}
    }]
    set figure [sndr::of_spectrum $magnitudes $nominal]
    list [expr {$figure < 100}] [expr {$figure > 70}]
} -result {1 1}

set third [sndr::of_record [tones {8 0.5 24 0.5e-3}] $nominal]

test sndr-4.4 {a third harmonic 60 dB down on bin 24 reads 60 dB} -body {
    near $third $inband 0.01
} -result ok

test sndr-4.5 {a second harmonic 80 dB down on bin 16 reads 80 dB} -body {
    near [sndr::of_record [tones {8 0.5 16 0.5e-4}] $nominal] 80.0 0.01
} -result ok

test sndr-4.6 {a spur on bin 32 counts its bins 31 and 32} -body {
    near [sndr::of_record [tones {8 0.5 32 0.5e-3}] $nominal] $twobins 0.01
} -result ok

test sndr-4.7 {a spur on bin 33 counts only its leakage into bin 32} -body {
    near [sndr::of_record [tones {8 0.5 33 0.5e-3}] $nominal] $onebin 0.01
} -result ok

test sndr-4.8 {a spur on bin 34 is out of band} -body {
    expr {[sndr::of_record [tones {8 0.5 34 0.5e-3}] $nominal] > 120}
} -result 1

test sndr-4.9 {a spur on bin 2 counts its bins 2 and 3} -body {
    near [sndr::of_record [tones {8 0.5 2 0.5e-3}] $nominal] $twobins 0.01
} -result ok

test sndr-4.10 {a spur on bin 1 counts only its leakage into bin 2} -body {
    near [sndr::of_record [tones {8 0.5 1 0.5e-3}] $nominal] $onebin 0.01
} -result ok

test sndr-4.11 {a DC offset of 0.1 leaves the figure as without it} -body {
    near [sndr::of_record [tones {8 0.5 24 0.5e-3} 0.1] $nominal] $third 0.01
} -result ok

test sndr-4.12 {a DC offset of -0.45 leaves the figure as without it} -body {
    near [sndr::of_record [tones {8 0.5 24 0.5e-3} -0.45] $nominal] $third 0.01
} -result ok

# ---------------------------------------------------------------------------
# white noise
# ---------------------------------------------------------------------------

# fs = 8192 Hz puts the tone on bin 1000 and the edge on bin 4000, so that
# M = 3999 - 3 = 3996 noise bins are counted. White noise of variance s^2
# puts s^2 sum w^2 = s^2 3N/8 on each bin, and the sine A on bin 1000 puts
# 1.5 (AN/4)^2 = 3 A^2 N^2 / 32 on bins 999 to 1001, so
#
#   SNDR = (3 A^2 N^2 / 32) / (M s^2 3N/8) = A^2 N / (4 M s^2)
#        = 0.25 * 8192 / (4 * 3996 * 1e-6) = 128128 = 51.0764 dB
#
# for A = 0.5 and s = 1e-3. The noise on the three signal bins adds about
# 1e-8 dB. One record's noise sum scatters by sqrt(1.94 / M) = 2.2 %
# (adjacent Hann bins correlate by 2/3 and bins two apart by 1/6), about
# 0.1 dB, so the test averages the noise-to-signal ratio of 16 records,
# which scatters by about 0.024 dB.
test sndr-5.1 {sine and white noise of known power, 16 records: 51.076 dB} -body {
    lcg::seed 20240611
    set sine8k [tones {1000 0.5}]
    set ratio 0.0
    for {set record 0} {$record < 16} {incr record} {
        set figure [sndr::of_record [add $sine8k [lcg::gaussians $points 1e-3]] 8192]
        set ratio [expr {$ratio + 10 ** (-$figure / 10) / 16}]
    }
    near [expr {-10 * log10($ratio)}] 51.0764 0.1
} -result ok

# ---------------------------------------------------------------------------
# other clocks
# ---------------------------------------------------------------------------

set slow [tones {10 0.5 36 0.5e-3}]

test sndr-6.1 {819.2 kHz: tone on bin 10, a spur on bin 36 is in band} -body {
    near [sndr::of_record $slow 819.2e3] $inband 0.01
} -result ok

# At 1.024 MHz bin 10 is the largest from 2 to 32 and only its leakage
# reaches the signal bins 7 to 9.
test sndr-6.2 {the 819.2 kHz record read at 1.024 MHz fails} -body {
    sndr::of_record $slow $nominal
} -returnCodes error -match glob -result {tone off bin 8: bin 10 is the largest*}

test sndr-6.3 {1.2288 MHz: tone on bin 7, a spur on bin 25 is in band} -body {
    near [sndr::of_record [tones {7 0.5 25 0.5e-3}] 1.2288e6] $inband 0.01
} -result ok

# With the edge on bin 27 only the leakage of bin 28 into 27 is counted.
# An edge taken with floor() (bin 26) would read above 120 dB.
test sndr-6.4 {1.2288 MHz: a spur on bin 28 counts its leakage into bin 27} -body {
    near [sndr::of_record [tones {7 0.5 28 0.5e-3}] 1.2288e6] $onebin 0.01
} -result ok

# ---------------------------------------------------------------------------
# tone position
# ---------------------------------------------------------------------------

test sndr-7.1 {a tone on bin 12 fails} -body {
    sndr::of_record [tones {12 0.5}] $nominal
} -returnCodes error -match glob -result {tone off bin 8: bin 12 is the largest*}

test sndr-7.2 {a tone on bin 10, just past the signal bins, fails} -body {
    sndr::of_record [tones {10 0.5}] $nominal
} -returnCodes error -match glob -result {tone off bin 8: bin 10 is the largest*}

# Bins 8 and 9 hold 0.25 and 1 of (AN/4)^2, bin 10 holds 0.25:
# 10 log10(1.25 / 0.25) = 6.9897 dB.
test sndr-7.3 {a tone on bin 9 passes the check and reads 6.99 dB} -body {
    near [sndr::of_record [tones {9 0.5}] $nominal] 6.9897 0.001
} -result ok

# ---------------------------------------------------------------------------
# record checks
# ---------------------------------------------------------------------------

test sndr-8.1 {a record of 8191 samples fails} -body {
    sndr::of_record [lrange $sine 0 end-1] $nominal
} -returnCodes error -result {record holds 8191 samples, not 8192}

test sndr-8.2 {a record of 8193 samples fails} -body {
    sndr::of_record [concat $sine 0.0] $nominal
} -returnCodes error -result {record holds 8193 samples, not 8192}

test sndr-8.3 {an empty record fails} -body {
    sndr::of_record {} $nominal
} -returnCodes error -result {record holds 0 samples, not 8192}

test sndr-8.4 {a non-finite or non-numeric sample fails} -body {
    lmap bad {NaN -Inf 1e400 abc 0x10 {}} {
        catch {sndr::of_record [lreplace $sine 100 100 $bad] $nominal} message
        set message
    }
} -result [lmap bad {NaN -Inf 1e400 abc 0x10 {}} {
    string cat "sample 100 is not a finite number: '$bad'"
}]

test sndr-8.5 {a bad clock fails before the FFT} -body {
    sndr::of_record $sine 0
} -returnCodes error -result {clock frequency '0' is not a positive finite number}

# ---------------------------------------------------------------------------
# record files
# ---------------------------------------------------------------------------

set harmonic [tones {8 0.5 24 0.5e-3}]

test sndr-9.1 {a record file reads back exactly and gives 60 dB} -body {
    set samples [sndr::read_record [records::case good $folder $harmonic]]
    list [llength $samples] [same $samples $harmonic] \
         [near [sndr::of_record $samples $nominal] $inband 0.01]
} -result {8192 1 ok}

test sndr-9.2 {indices in exponent form, as wrdata writes them, are read} -body {
    set samples [sndr::read_record [records::case exponent $folder $harmonic]]
    same $samples $harmonic
} -result 1

test sndr-9.3 {a file with CR LF line ends is read} -body {
    set samples [sndr::read_record [records::case crlf $folder $harmonic]]
    same $samples $harmonic
} -result 1

test sndr-9.4 {a missing file fails} -body {
    sndr::read_record [file join $folder absent.txt]
} -returnCodes error -result "[file join $folder absent.txt]: no such file"

test sndr-9.5 {an empty file and a file of blank lines fail} -body {
    lmap name {empty blank} {
        set path [records::case $name $folder $harmonic]
        catch {sndr::read_record $path} message
        string equal $message "$path: empty file"
    }
} -result {1 1}

test sndr-9.6 {another header fails} -body {
    sndr::read_record [records::case header $folder $harmonic]
} -returnCodes error -match glob -result {*:1: the header should read 'n dout', not 'n v(dout)'}

test sndr-9.7 {a file without its header fails} -body {
    sndr::read_record [records::case noheader $folder $harmonic]
} -returnCodes error -match glob -result {*:1: the header should read 'n dout', not '0 0'}

test sndr-9.8 {8191 lines, 8193 lines or a header alone fail} -body {
    lmap name {short long headeronly} {
        catch {sndr::read_record [records::case $name $folder $harmonic]} message
        regsub {^.*: } $message ""
    }
} -result {{8191 samples, not 8192} {8193 samples, not 8192} {0 samples, not 8192}}

# line 102 holds index 100 with the header on line 1
test sndr-9.9 {a missing, repeated or swapped index fails} -body {
    lmap name {missing repeated swapped} {
        catch {sndr::read_record [records::case $name $folder $harmonic]} message
        regsub {^.*/} $message ""
    }
} -result {{missing.txt:102: index 100 missing} {repeated.txt:103: index 100 repeated}\
           {swapped.txt:102: index 100 missing}}

test sndr-9.10 {a garbled line fails} -body {
    lmap name {threewords oneword badvalue hexvalue fraction blankline} {
        catch {sndr::read_record [records::case $name $folder $harmonic]} message
        regsub {^.*/} $message ""
    }
} -result {{threewords.txt:102: garbled line '100 0.5 0.25'}\
           {oneword.txt:102: garbled line '100'}\
           {badvalue.txt:102: garbled line '100 0.5x'}\
           {hexvalue.txt:102: garbled line '100 0x10'}\
           {fraction.txt:102: garbled line '100.5 0.5'}\
           {blankline.txt:102: garbled line ''}}

test sndr-9.11 {a non-finite sample in a file fails} -body {
    lmap name {nan inf overflow} {
        catch {sndr::read_record [records::case $name $folder $harmonic]} message
        regsub {^.*/} $message ""
    }
} -result {{nan.txt:102: sample 100 is not finite: 'nan'}\
           {inf.txt:102: sample 100 is not finite: '-inf'}\
           {overflow.txt:102: sample 100 is not finite: '1e400'}}

# ---------------------------------------------------------------------------
# spectrum made elsewhere
# ---------------------------------------------------------------------------

# A plain DFT of the periodic-Hann record on bins 0 to 40 only, zeros
# above, scaled by 2/N as ngspice's fft scales it. The scale cancels and
# bins past 32 are not read, so both paths must agree.
test sndr-10.1 {a plain DFT of bins 0 to 40 gives the FFT's figure} -body {
    lcg::seed 7
    set record [add [tones {8 0.5 24 0.2e-3} 0.05] [lcg::gaussians $points 1e-4]]

    set cosines {}
    set sines   {}
    for {set n 0} {$n < $points} {incr n} {
        lappend cosines [expr {cos(2 * $pi * $n / $points)}]
        lappend sines   [expr {sin(2 * $pi * $n / $points)}]
    }
    set n -1
    set windowed [lmap x $record {
        incr n
        expr {$x * (0.5 - 0.5 * [lindex $cosines $n])}
    }]
    set magnitudes {}
    for {set k 0} {$k <= 40} {incr k} {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach x $windowed {
            set real      [expr {$real + $x * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $x * [lindex $sines $phase]}]
            set phase [expr {($phase + $k) % $points}]
        }
        lappend magnitudes [expr {2.0 / $points * hypot($real, $imaginary)}]
    }
    lappend magnitudes {*}[lrepeat [expr {$points / 2 - 40}] 0.0]

    set fft   [sndr::of_record $record $nominal]
    set plain [sndr::of_spectrum $magnitudes $nominal]
    list [llength $magnitudes] [near $plain $fft 0.001] [expr {$fft > 55 && $fft < 75}]
} -result {4097 ok 1}

# ---------------------------------------------------------------------------
# time
# ---------------------------------------------------------------------------

# The radix-2 path takes about 0.25 s here. A plain DFT of 8192 points
# would take over a minute.
test sndr-11.1 {the spectrum of 8192 samples takes under 5 s} -body {
    set microseconds [lindex [time {sndr::spectrum $sine}] 0]
    expr {$microseconds < 5e6}
} -result 1

cleanupTests
