package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spectrum.tcl]
set cases [file join $here cases]
file mkdir $cases

# helpers

proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
proc within_tenth {expected actual} {
    within 0.1 $expected $actual
}
proc within_tiny {expected actual} {
    within 1e-9 $expected $actual
}
customMatch tenth within_tenth
customMatch tiny within_tiny

proc write_file {name text} {
    set path [file join $::cases $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc db {ratio} {
    expr {10.0 * log10($ratio)}
}

proc figures {result names} {
    set values {}
    foreach name $names {
        lappend values [dict get $result $name]
    }
    return $values
}

set length 65536
set fs 16e6
set band 250e3
set bin_hz [expr {$fs / $length}]
set band_last [expr {int(floor($band / $bin_hz))}]
set pi [expr {acos(-1.0)}]

# Lines on bin centres, {bin amplitude phase} each, are summed through one inverse transform. A
# flat comb of equal lines, one every 16 bins at 16 m + 8, stands in for white noise: the
# window spreads each line over exactly seven bins, so lines do not overlap and the comb's
# in-band power is exact. Tones and spurs of the cases sit on multiples of 16.
proc comb_lines {amplitude {seed 11}} {
    expr {srand($seed)}
    set lines {}
    for {set bin 8} {$bin < $::length / 2 - 8} {incr bin 16} {
        lappend lines [list $bin $amplitude [expr {2.0 * $::pi * rand()}]]
    }
    return $lines
}

proc comb_count {first last} {
    set count 0
    for {set bin 8} {$bin < $::length / 2 - 8} {incr bin 16} {
        if {$bin - 3 >= $first && $bin + 3 <= $last} {
            incr count
        } elseif {$bin + 3 >= $first && $bin - 3 <= $last} {
            error "comb line $bin straddles the edge of bins $first to $last"
        }
    }
    return $count
}

proc line_record {lines} {
    set real [lrepeat $::length 0.0]
    set imag [lrepeat $::length 0.0]
    foreach line $lines {
        lassign $line bin amplitude phase
        lset real $bin [expr {[lindex $real $bin] + $amplitude * cos($phase)}]
        lset imag $bin [expr {[lindex $imag $bin] - $amplitude * sin($phase)}]
    }
    spectrum::fft_complex real imag
    return $real
}

# a few lines anywhere, summed directly, with seeded gaussian noise
proc direct_record {lines sigma {seed 5}} {
    expr {srand($seed)}
    set record {}
    set step [expr {2.0 * $::pi / $::length}]
    for {set index 0} {$index < $::length} {incr index} {
        set value 0.0
        foreach line $lines {
            lassign $line bin amplitude phase
            set value [expr {$value + $amplitude * cos($step * $bin * $index + $phase)}]
        }
        if {$sigma > 0.0} {
            set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
            set value [expr {$value + $sigma * $radius * cos(2.0 * $::pi * rand())}]
        }
        lappend record $value
    }
    return $record
}

proc amplitude {power} {
    expr {sqrt(2.0 * $power)}
}

# transform

test spectrum-fft-direct {the real transform matches a direct DFT of 32 points} -body {
    expr {srand(3)}
    set values {}
    for {set index 0} {$index < 32} {incr index} {
        lappend values [expr {rand() - 0.5}]
    }
    set worst 0.0
    set bin 0
    foreach power [spectrum::fft_real $values] {
        set real 0.0
        set imag 0.0
        for {set index 0} {$index < 32} {incr index} {
            set angle [expr {-2.0 * $pi * $bin * $index / 32}]
            set real [expr {$real + [lindex $values $index] * cos($angle)}]
            set imag [expr {$imag + [lindex $values $index] * sin($angle)}]
        }
        set worst [expr {max($worst, abs($power - ($real * $real + $imag * $imag)))}]
        incr bin
    }
    list $bin $worst
} -match tiny -result {17 0.0}

test spectrum-fft-direction {a line built at bin 5 reads at bin 5, not at its mirror} -body {
    set saved $length
    set length 64
    set record [line_record {{5 1.0 0.3}}]
    set length $saved
    set powers [spectrum::fft_real $record]
    list [lsearch -real [lsort -real -decreasing $powers] [lindex $powers 5]] [lindex $powers 27]
} -match tiny -result {0 0.0}

# closed form: a tone on bin 80 (19.53 kHz) at -3 dBFS of a 3.2-code full scale, harmonics 2, 3
# and 5, and the comb at -76 dBc in band
set signal [expr {pow(3.2 / sqrt(2.0), 2) / 2.0}]
set harmonic_dbc {2 -88.0 3 -81.0 5 -92.0}
set comb_in_band [comb_count 5 $band_last]
set comb_line [expr {$signal * pow(10.0, -7.6) / $comb_in_band}]
set lines [list [list 80 [amplitude $signal] 0.4]]
set distortion 0.0
foreach {order dbc} $harmonic_dbc {
    set power [expr {$signal * pow(10.0, $dbc / 10.0)}]
    lappend lines [list [expr {80 * $order}] [amplitude $power] [expr {0.7 * $order}]]
    set distortion [expr {$distortion + $power}]
}
set closed_record [line_record [concat $lines [comb_lines [amplitude $comb_line]]]]
set closed [spectrum::analyse $closed_record $fs $band]
set noise [expr {$distortion + $comb_in_band * $comb_line}]

test spectrum-closed-sndr {SNDR of a tone with known harmonics and noise} -body {
    dict get $closed sndr_db
} -match tenth -result [db [expr {$signal / $noise}]]

test spectrum-closed-sfdr {SFDR is the tone over its third harmonic} -body {
    list [dict get $closed sfdr_db] [dict get $closed spur_bin]
} -match tenth -result [list 81.0 240]

test spectrum-closed-thd {THD sums the harmonics in band} -body {
    dict get $closed thd_db
} -match tenth -result [db [expr {$distortion / $signal}]]

test spectrum-closed-powers {signal and noise power in code squared} -body {
    list [dict get $closed signal_bin] [db [dict get $closed signal_power]] [db [dict get $closed noise_power]]
} -match tenth -result [list 80 [db $signal] [db $noise]]

test spectrum-closed-harmonic-orders {the default order covers harmonics 2 to 9, each on its own bin} -body {
    set bins {}
    foreach harmonic [dict get $closed harmonics] {
        lappend bins [dict get $harmonic order] [dict get $harmonic bin] [dict get $harmonic in_band]
    }
    set bins
} -result {2 160 1 3 240 1 4 320 1 5 400 1 6 480 1 7 560 1 8 640 1 9 720 1}

# seeded gaussian noise over a band near fs / 2, wide enough for its in-band power to repeat to
# about 1%, with the third harmonic at -85 dBc
set sigma 3e-4
set wide_band 7.5e6
set wide_last [expr {int(floor($wide_band / $bin_hz))}]
set third [expr {$signal * pow(10.0, -8.5)}]
set gaussian [spectrum::analyse [direct_record [list [list 80 [amplitude $signal] 0.0] \
    [list 240 [amplitude $third] 1.0]] $sigma] $fs $wide_band]
set gaussian_noise [expr {$third + $sigma * $sigma * ($wide_last - 5 + 1 - 9) / ($length / 2.0)}]

test spectrum-gaussian-sndr {SNDR with white gaussian noise of known variance} -body {
    dict get $gaussian sndr_db
} -match tenth -result [db [expr {$signal / $gaussian_noise}]]

test spectrum-gaussian-sfdr {the harmonic stands above the largest noise lobe} -body {
    list [dict get $gaussian sfdr_db] [dict get $gaussian spur_bin]
} -match tenth -result {85.0 240}

# a 20 kHz tone between bins (81.92), as the model runs it
set off_bin [expr {20e3 / $bin_hz}]
set off_third [expr {$signal * pow(10.0, -8.0)}]
set off_record [direct_record [list [list $off_bin [amplitude $signal] 0.2] \
    [list [expr {3 * $off_bin}] [amplitude $off_third] 0.5]] 1e-4]
set off_noise [expr {$off_third + 1e-8 * ($band_last - 5 + 1 - 9) / ($length / 2.0)}]

test spectrum-between-bins-given {a tone between bins, with -fin} -body {
    set result [spectrum::analyse $off_record $fs $band -fin 20e3]
    list [dict get $result signal_bin] [db [dict get $result signal_power]] \
        [dict get $result sfdr_db] [dict get $result sndr_db] [dict get $result spur_bin]
} -match tenth -result [list 82 [db $signal] 80.0 [db [expr {$signal / $off_noise}]] 246]

test spectrum-between-bins-found {the same tone found as the largest bin} -body {
    set result [spectrum::analyse $off_record $fs $band]
    list [dict get $result signal_bin] [dict get $result sfdr_db] [dict get $result sndr_db]
} -match tenth -result [list 82 80.0 [db [expr {$signal / $off_noise}]]]

# swapped signal and harmonic: a weak tone on bin 80 and a tone 40 dB above it on bin 240, where
# the weak tone's third harmonic would fall
set weak [expr {$signal * 1e-4}]
set swapped_record [line_record [concat [list [list 80 [amplitude $weak] 0.1] [list 240 [amplitude $signal] 0.9]] \
    [comb_lines [amplitude $comb_line]]]]
set comb_noise [expr {$comb_in_band * $comb_line}]

test spectrum-swapped-given {with -fin on the weak tone, the figures follow it and the strong tone is its third harmonic} -body {
    set result [spectrum::analyse $swapped_record $fs $band -fin [expr {80 * $bin_hz}]]
    list [dict get $result signal_bin] [dict get $result spur_bin] [dict get $result sfdr_db] \
        [dict get $result thd_db] [dict get $result sndr_db]
} -match tenth -result [list 80 240 -40.0 40.0 [db [expr {$weak / ($signal + $comb_noise)}]]]

test spectrum-swapped-found {without -fin, the largest bin is the signal and the weak tone is its worst spur} -body {
    set result [spectrum::analyse $swapped_record $fs $band]
    list [dict get $result signal_bin] [dict get $result spur_bin] [dict get $result sfdr_db] \
        [dict get $result sndr_db]
} -match tenth -result [list 240 80 40.0 [db [expr {$signal / ($weak + $comb_noise)}]]]

# aliasing: a tone on bin 10000 in a band to 0.45 fs (bin 29491); harmonic 4 at bin 40000
# folds about fs / 2 to 25536, 7 at 70000 folds about fs to 4464, and 3 at 30000 stays out of band
set alias_band [expr {0.45 * $fs}]
set alias_last [expr {int(floor($alias_band / $bin_hz))}]
set alias_dbc {2 -86.0 3 -60.0 4 -72.0 7 -79.0}
set alias_lines [list [list 10000 [amplitude $signal] 0.0]]
set alias_distortion 0.0
foreach {order dbc} $alias_dbc {
    set power [expr {$signal * pow(10.0, $dbc / 10.0)}]
    set bin [expr {round(fmod($order * 10000, $length))}]
    lappend alias_lines [list $bin [amplitude $power] [expr {0.3 * $order}]]
    if {$order != 3} {
        set alias_distortion [expr {$alias_distortion + $power}]
    }
}
set alias_comb [expr {$signal * 1e-10}]
set alias [spectrum::analyse [line_record [concat $alias_lines [comb_lines [amplitude $alias_comb]]]] $fs $alias_band]
set alias_noise [expr {$alias_distortion + [comb_count 5 $alias_last] * $alias_comb}]

test spectrum-alias-spur {the fourth harmonic, folded about fs / 2, is the worst spur} -body {
    list [dict get $alias spur_bin] [dict get $alias sfdr_db]
} -match tenth -result {25536 72.0}

test spectrum-alias-figures {SNDR and THD count the folded harmonics and not the third} -body {
    list [dict get $alias sndr_db] [dict get $alias thd_db]
} -match tenth -result [list [db [expr {$signal / $alias_noise}]] [db [expr {$alias_distortion / $signal}]]]

test spectrum-alias-bins {folded bins and the band of each harmonic} -body {
    set bins {}
    foreach harmonic [dict get $alias harmonics] {
        lappend bins [dict get $harmonic bin] [dict get $harmonic in_band]
    }
    set bins
} -result {20000 1 30000 0 25536 1 15536 1 5536 1 4464 1 14464 1 24464 1}

# unequal spurs in both orders, one of them not a harmonic
proc spur_case {first_dbc second_dbc} {
    set lines [list [list 80 [amplitude $::signal] 0.0]]
    lappend lines [list 304 [amplitude [expr {$::signal * pow(10.0, $first_dbc / 10.0)}]] 0.5]
    lappend lines [list 720 [amplitude [expr {$::signal * pow(10.0, $second_dbc / 10.0)}]] 1.5]
    set result [spectrum::analyse [line_record [concat $lines [comb_lines [amplitude $::comb_line]]]] $::fs $::band]
    list [dict get $result spur_bin] [dict get $result sfdr_db]
}

test spectrum-spurs-lower-first {the larger spur above the smaller} -body {
    spur_case -84.0 -79.0
} -match tenth -result {720 79.0}

test spectrum-spurs-lower-last {the larger spur below the smaller} -body {
    spur_case -79.0 -84.0
} -match tenth -result {304 79.0}

# records that must fail

test spectrum-short-record {a record below the shortest power of two fails} -body {
    spectrum::analyse [lrange $closed_record 0 511] $fs $band
} -returnCodes error -match glob -result {*512 samples*power of two*}

test spectrum-odd-record {a record that is not a power of two fails} -body {
    spectrum::analyse [lrange $closed_record 0 59999] $fs $band
} -returnCodes error -match glob -result {*60000 samples*power of two*}

test spectrum-garbled-sample {a sample that is not a number fails} -body {
    spectrum::analyse [lreplace $closed_record 1234 1234 1.5x] $fs $band
} -returnCodes error -match glob -result {*sample 1234 is not a number*}

test spectrum-nan-sample {a NaN sample fails} -body {
    spectrum::analyse [lreplace $closed_record 7 7 NaN] $fs $band
} -returnCodes error -match glob -result {*sample 7 is not a number*}

test spectrum-noise-only {a record of noise alone has no signal in band} -body {
    spectrum::analyse [direct_record {} 1e-3] $fs $band
} -returnCodes error -match glob -result {*no signal in band*}

test spectrum-tone-above-band {a tone above the band leaves no signal in it} -body {
    spectrum::analyse [direct_record {{4000 1.0 0.0}} 1e-4] $fs $band
} -returnCodes error -match glob -result {*no signal in band*}

test spectrum-given-bin-empty {-fin on an empty bin fails} -body {
    spectrum::analyse $closed_record $fs $band -fin [expr {288 * $bin_hz}]
} -returnCodes error -match glob -result {*no signal in band*}

test spectrum-given-out-of-band {-fin above the band fails} -body {
    spectrum::analyse $closed_record $fs $band -fin 300e3
} -returnCodes error -match glob -result {*not in the band*}

test spectrum-band-above-nyquist {a band above fs / 2 fails} -body {
    spectrum::analyse $closed_record $fs 9e6
} -returnCodes error -match glob -result {*above half the sampling rate*}

# bitstream files

set codes_path [write_file spectrum_codes.txt "3\n-2\n0\n9\n-9\n"]

test spectrum-read-codes {a file of codes reads back as numbers} -body {
    spectrum::read_codes $codes_path 5
} -match tiny -result {3 -2 0 9 -9}

test spectrum-read-missing {a missing bitstream file fails} -body {
    spectrum::read_codes [file join $cases spectrum_missing.txt] 5
} -returnCodes error -match glob -result {*cannot read*}

test spectrum-read-truncated {a truncated bitstream file fails} -setup {
    set path [write_file spectrum_truncated.txt "3\n-2\n0\n"]
} -body {
    spectrum::read_codes $path 5
} -returnCodes error -match glob -result {*3 codes, expected 5*}

test spectrum-read-long {a file with more codes than expected fails} -setup {
    set path [write_file spectrum_long.txt "3\n-2\n0\n9\n-9\n1\n"]
} -body {
    spectrum::read_codes $path 5
} -returnCodes error -match glob -result {*6 codes, expected 5*}

test spectrum-read-garbled {a garbled line fails} -setup {
    set path [write_file spectrum_garbled.txt "3\n-2\n0x1\n9\n-9\n"]
} -body {
    spectrum::read_codes $path 5
} -returnCodes error -match glob -result {*line 3 is not a number*}

test spectrum-read-blank-line {a blank line inside the file fails} -setup {
    set path [write_file spectrum_blank.txt "3\n-2\n\n9\n-9\n"]
} -body {
    spectrum::read_codes $path 5
} -returnCodes error -match glob -result {*line 3 is not a number*}

test spectrum-read-empty {an empty file fails} -setup {
    set path [write_file spectrum_empty.txt ""]
} -body {
    spectrum::read_codes $path 5
} -returnCodes error -match glob -result {*no codes*}

# cost of one analysis

test spectrum-speed {one analysis of 65,536 points, timed} -body {
    set start [clock microseconds]
    spectrum::analyse $closed_record $fs $band
    set seconds [expr {([clock microseconds] - $start) / 1e6}]
    puts [format "spectrum: one 65,536-point analysis took %.2f s" $seconds]
    expr {$seconds < 10.0}
} -result 1

cleanupTests
