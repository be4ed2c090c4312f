# ---------------------------------------------------------------------------
# noise_bench.test -- noise deck, its sizing lines and its post script
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set work      [file join $root build tests noise_bench]
set post      [file join $root benches noise_post.tcl]
set generator [file join $root benches noise_decks.tcl]
set cases     [file join $root tests cases noise]

source $generator

file delete -force $work
file mkdir $work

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

# A run folder with noise_sizes.txt copied from the cases and noise_held.txt
# written as the deck writes it: COUNT rows a period apart, Gaussian values
# from a fixed seed scaled so that their variance about the mean is
# 2 sig_n^2 times 10^(DB/10) exactly. sig_n is 129.85 uV, as at tt.
proc case {name {db 0.0} {count 2048} {sizes sizes.txt}} {
    set folder [file join $::work $name]
    file mkdir $folder
    file copy -force [file join $::cases $sizes] [file join $folder noise_sizes.txt]
    expr {srand(11)}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set u [expr {max(rand(), 1e-12)}]
        lappend values [expr {sqrt(-2*log($u))*cos(2*3.141592653589793*rand())}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values]/$count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    set target [expr {2*(129.85e-6)**2*10**($db/10.0)}]
    set scale [expr {sqrt($target/($squares/($count - 1)))}]
    set period [expr {1/1.024e6}]
    set channel [open [file join $folder noise_held.txt] w]
    puts $channel " time                held               "
    set k 0
    foreach value $values {
        puts $channel [format " %.12e %.12e " [expr {(2 + $k)*$period + 100e-9}] \
            [expr {4e-6 + $scale*($value - $mean)}]]
        incr k
    }
    close $channel
    return $folder
}

# Replaces row ROW (0 is the header) of a file of the folder by LINE.
proc garble {folder name row line} {
    set path [file join $folder $name]
    set lines [split [slurp $path] \n]
    spill $path [join [lreplace $lines $row $row $line] \n]
}

proc run {folder} {
    set errors [file join $::work stderr.txt]
    set code 0
    if {[catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] $::post 2> $errors} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create code $code figures $figures message [string trim [slurp $errors]]]
}

proc figure {result name} {
    dict get [dict get $result figures] $name
}

# Exit code of the post script, and whether its message matches PATTERN.
proc fails {folder pattern} {
    set result [run $folder]
    list [dict get $result code] [string match $pattern [dict get $result message]]
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

test noise_bench-1 {held values of exactly the sized variance read no error} -body {
    set result [run [case exact]]
    list [dict get $result code] [figure $result trnoise_error_db] [figure $result trnoise_ratio] \
        [figure $result held_samples] [figure $result held_mean_uv]
} -result {0 0.0000 1.00000 2048 4.000}

test noise_bench-2 {a variance 1.01 dB above the sized one reads 1.01 dB, past the row} -body {
    set result [run [case above 1.01]]
    list [dict get $result code] [figure $result trnoise_error_db] [expr {[figure $result trnoise_ratio] > 1}]
} -result {0 1.0100 1}

test noise_bench-3 {a variance 1.01 dB below the sized one reads 1.01 dB as well} -body {
    set result [run [case below -1.01]]
    list [dict get $result code] [figure $result trnoise_error_db] [expr {[figure $result trnoise_ratio] < 1}]
} -result {0 1.0100 1}

test noise_bench-4 {variances 0.99 dB off either way read 0.99 dB, within the row} -body {
    list [figure [run [case near_above 0.99]] trnoise_error_db] \
        [figure [run [case near_below -0.99]] trnoise_error_db]
} -result {0.9900 0.9900}

# ---------------------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------------------

test noise_bench-5 {a missing record of held values fails} -body {
    set folder [case no_held]
    file delete [file join $folder noise_held.txt]
    fails $folder {*noise_held.txt is missing*}
} -result {1 1}

test noise_bench-6 {a missing file of sizes fails} -body {
    set folder [case no_sizes]
    file delete [file join $folder noise_sizes.txt]
    fails $folder {*noise_sizes.txt is missing*}
} -result {1 1}

test noise_bench-7 {a garbled row of held values fails} -body {
    set folder [case garbled_held]
    garble $folder noise_held.txt 100 " 1.01e-04 0.3e-04x "
    fails $folder {*noise_held.txt line 101: two finite numbers expected*}
} -result {1 1}

test noise_bench-8 {a held value that is not finite fails} -body {
    set folder [case nan_held]
    garble $folder noise_held.txt 7 " 8.789060000000e-06 nan "
    fails $folder {*noise_held.txt line 8: two finite numbers expected*}
} -result {1 1}

test noise_bench-9 {a garbled line of sizes fails} -body {
    fails [case garbled_sizes 0 2048 sizes_garbled.txt] {*noise_sizes.txt line 2: 'name = number' expected*}
} -result {1 1}

test noise_bench-10 {a size that is not finite fails} -body {
    fails [case nan_sizes 0 2048 sizes_nan.txt] {*noise_sizes.txt line 1: 'name = number' expected*}
} -result {1 1}

test noise_bench-11 {sizes without sig_n_uv fail} -body {
    fails [case no_sigma 0 2048 sizes_no_sigma.txt] {*holds no sig_n_uv*}
} -result {1 1}

test noise_bench-12 {a sig_n_uv of zero fails} -body {
    fails [case zero_sigma 0 2048 sizes_zero.txt] {*sig_n_uv is 0.000000000000e+00, not positive*}
} -result {1 1}

test noise_bench-13 {fewer than 2048 held values fail} -body {
    fails [case short 0 2047] {*holds 2047 samples, fewer than 2048*}
} -result {1 1}

test noise_bench-14 {a held value off the period's grid fails} -body {
    set folder [case skewed]
    garble $folder noise_held.txt 500 [format " %.12e %.12e " [expr {500.5/1.024e6 + 100e-9}] 1e-6]
    fails $folder {*sample spacing at row 500*}
} -result {1 1}

test noise_bench-15 {held values that do not vary fail} -body {
    set folder [case flat]
    set lines [split [string trim [slurp [file join $folder noise_held.txt]]] \n]
    set rows [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend rows " [lindex $line 0] 4.0e-06 "
    }
    spill [file join $folder noise_held.txt] [join $rows \n]
    fails $folder {*do not vary*}
} -result {1 1}

# ---------------------------------------------------------------------------
# generator
# ---------------------------------------------------------------------------

test noise_bench-16 {the committed noise deck is the generator's} -body {
    set fresh [file join $work fresh]
    file mkdir $fresh
    exec [info nameofexecutable] $generator $fresh
    expr {[slurp [file join $fresh noise.sp]] eq [slurp [file join $root benches noise.sp]]}
} -result 1

test noise_bench-17 {splice puts the sizing lines between the markers of a deck} -body {
    set deck [file join $work marked.sp]
    file copy -force [file join $cases marked.sp] $deck
    exec [info nameofexecutable] $generator splice $deck
    set text [slurp $deck]
    list [expr {[string first "\nsetcs outdir = `printenv SIGNOFF_DIR || pwd`\n[block]tran 1u 2u\n" $text] > 0}] \
        [regexp -all {alterparam sig_n} $text]
} -result {1 1}

test noise_bench-18 {splicing a deck that has already been spliced changes nothing} -body {
    set deck [file join $work marked.sp]
    set before [slurp $deck]
    exec [info nameofexecutable] $generator splice $deck
    expr {[slurp $deck] eq $before}
} -result 1

test noise_bench-19 {a deck without the markers or with one twice is refused} -body {
    set plain [file join $work plain.sp]
    spill $plain "* plain\n.control\nop\n.endc\n.end\n"
    set twice [file join $work twice.sp]
    spill $twice "* twice\n.control\n$first\n$last\n$first\n$last\n.endc\n.end\n"
    set results {}
    foreach deck [list $plain $twice] {
        lappend results [catch {exec [info nameofexecutable] $generator splice $deck} message]
        lappend results [string match {*markers must stand once each*} $message]
    }
    set results
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# deck runs
# ---------------------------------------------------------------------------

# The deck as signoff would run it: $ROOT written out, the schematic OTA, a
# fixed seed after the title. Runs in its own folder with the kit's
# .spiceinit and one thread. Returns {exit output}.
proc run_deck {name text} {
    global env root work
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folder [file join $work $name]
    file mkdir $folder
    set init [file join $work init]
    file mkdir $init
    set kit [slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    spill [file join $init .spiceinit] "$kit\nset num_threads=1\n"
    set text [string map [list {$ROOT} $root ../cells/ $root/cells/] $text]
    set lines [split $text \n]
    set text [join [linsert $lines 1 ".option seed=17"] \n]
    set deck [file join $folder $name.sp]
    spill $deck $text
    set code [catch {exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$init SIGNOFF_DIR=$folder \
        ngspice -b $deck 2>@1} output]
    return [list $code $output]
}

set bench [run_deck bench [slurp [file join $root benches noise.sp]]]

# 2048 samples give an rms of 0.14 dB, so 0.5 dB is three and a half times it.
test noise_bench-20 {the deck runs at tt and its record reads within 0.5 dB} -body {
    set result [run [file join $work bench]]
    list [lindex $bench 0] [dict get $result code] [expr {[figure $result trnoise_error_db] < 0.5}] \
        [figure $result held_samples]
} -result {0 0 1 2048}

test noise_bench-21 {the deck prints every part with its bandwidth and top-octave share} -body {
    set output [lindex $bench 1]
    set found {}
    foreach name {ktc1 ktc2 ota} {
        foreach {suffix floor ceiling} {_uv 10 1000 _bandwidth_mhz 1 1000 _octave_pct 0 1} {
            if {![regexp -line "^$name$suffix = (\\S+)\$" $output -> value]} {
                lappend found "$name$suffix missing"
            } elseif {!($value > $floor && $value < $ceiling)} {
                lappend found "$name$suffix = $value"
            }
        }
    }
    set found
} -result {}

# A sizing that cannot converge or cannot find the clock must stop the run.
test noise_bench-22 {an integral to 4 times the bandwidth does not converge and stops the run} -body {
    set kept $multiple
    set multiple 4
    set text [noisedeck]
    set multiple $kept
    lassign [run_deck unconverged $text] code output
    list $code [string match "*Error: noise sizing*" $output] \
        [file exists [file join $work unconverged noise_held.txt]]
} -result {1 1 0}

test noise_bench-23 {a deck without vclk stops the run} -body {
    lassign [run_deck noclock [regsub -all -line {^vclk } [noisedeck] {vclock }]] code output
    list $code [string match "*Error: noise sizing*" $output]
} -result {1 1}

cleanupTests
