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
proc within_decibel {expected actual} {
    within 1.0 $expected $actual
}
customMatch tenth within_tenth
customMatch decibel within_decibel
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
# flat comb of equal lines, one every 32 bins at 32 m + 16, stands in for white noise: the
# window spreads each line over exactly 13 bins, so lines do not overlap and the comb's in-band
# power is exact. Tones and spurs of the cases sit on multiples of 32.
proc comb_lines {amplitude {seed 11}} {
    expr {srand($seed)}
    set lines {}
    for {set bin 16} {$bin < $::length / 2 - 16} {incr bin 32} {
        lappend lines [list $bin $amplitude [expr {2.0 * $::pi * rand()}]]
    }
    return $lines
}

proc comb_count {first last} {
    set count 0
    for {set bin 16} {$bin < $::length / 2 - 16} {incr bin 32} {
        if {$bin - 6 >= $first && $bin + 6 <= $last} {
            incr count
        } elseif {$bin + 6 >= $first && $bin - 6 <= $last} {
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

# seeded gaussian noise of count points, white or shaped by (1 - z^-1)^2
proc noise {count sigma shaped seed} {
    expr {srand($seed)}
    set record {}
    set previous 0.0
    set before 0.0
    for {set index 0} {$index < $count} {incr index} {
        set white [expr {$sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $::pi * rand())}]
        lappend record [expr {$shaped ? $white - 2.0 * $previous + $before : $white}]
        set before $previous
        set previous $white
    }
    return $record
}

proc with_lines {record lines} {
    set step [expr {2.0 * $::pi / [llength $record]}]
    set index 0
    set summed {}
    foreach value $record {
        foreach line $lines {
            lassign $line bin amplitude phase
            set value [expr {$value + $amplitude * cos($step * $bin * $index + $phase)}]
        }
        lappend summed $value
        incr index
    }
    return $summed
}

# the median of the 32 lobes at 15, 30 ... 240 bins either side of bin
proc median_lobe {powers bin} {
    set lobes {}
    foreach direction {-1 1} {
        for {set step 1} {$step <= 16} {incr step} {
            set centre [expr {$bin + $direction * 15 * $step}]
            set sum 0.0
            foreach power [lrange $powers [expr {$centre - 7}] [expr {$centre + 7}]] {
                set sum [expr {$sum + $power}]
            }
            lappend lobes $sum
        }
    }
    spectrum::median $lobes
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

# closed form: a tone on bin 96 (23.44 kHz) at -3 dBFS of a 3.2-code full scale, harmonics 2, 3
# and 5, and the comb at -76 dBc in band
set signal [expr {pow(3.2 / sqrt(2.0), 2) / 2.0}]
set harmonic_dbc {2 -88.0 3 -81.0 5 -92.0}
set comb_in_band [comb_count 8 $band_last]
set comb_line [expr {$signal * pow(10.0, -7.6) / $comb_in_band}]
set lines [list [list 96 [amplitude $signal] 0.4]]
set distortion 0.0
foreach {order dbc} $harmonic_dbc {
    set power [expr {$signal * pow(10.0, $dbc / 10.0)}]
    lappend lines [list [expr {96 * $order}] [amplitude $power] [expr {0.7 * $order}]]
    set distortion [expr {$distortion + $power}]
}
set closed_record [line_record [concat $lines [comb_lines [amplitude $comb_line]]]]
set closed [spectrum::analyse $closed_record $fs $band]
set noise [expr {$distortion + $comb_in_band * $comb_line}]

test spectrum-closed-sndr {SNDR of a tone with known harmonics and noise} -body {
    dict get $closed sndr_db
} -match tenth -result [db [expr {$signal / $noise}]]

# The third harmonic's lobe holds no comb line, but the median lobe about it holds part of a line
# and of the second and fifth harmonics, and that floor is taken out of the harmonic.
set closed_floor [dict get $closed spur_floor]
test spectrum-closed-sfdr {SFDR is the tone over its third harmonic less the floor about it} -body {
    list [dict get $closed sfdr_db] [dict get $closed spur_bin] [dict get $closed spur_found] \
        [expr {$closed_floor >= 0.5 * $comb_line && $closed_floor <= $comb_line}]
} -match tenth -result [list [db [expr {$signal / ($signal * pow(10.0, -8.1) - $closed_floor)}]] 288 1 1]

test spectrum-closed-thd {THD sums the harmonics in band} -body {
    dict get $closed thd_db
} -match tenth -result [db [expr {$distortion / $signal}]]

test spectrum-closed-powers {signal and noise power in code squared} -body {
    list [dict get $closed signal_bin] [db [dict get $closed signal_power]] [db [dict get $closed noise_power]]
} -match tenth -result [list 96 [db $signal] [db $noise]]

test spectrum-closed-harmonic-orders {the default order covers harmonics 2 to 9, each on its own bin} -body {
    set bins {}
    foreach harmonic [dict get $closed harmonics] {
        lappend bins [dict get $harmonic order] [dict get $harmonic bin] [dict get $harmonic in_band]
    }
    set bins
} -result {2 192 1 3 288 1 4 384 1 5 480 1 6 576 1 7 672 1 8 768 1 9 864 1}

# seeded gaussian noise over a band near fs / 2, wide enough for its in-band power to repeat to
# about 1%, with the third harmonic at -80 dBc
set sigma 3e-4
set wide_band 7.5e6
set wide_last [expr {int(floor($wide_band / $bin_hz))}]
set third [expr {$signal * pow(10.0, -8.0)}]
set gaussian_lines [list [list 96 [amplitude $signal] 0.0] [list 288 [amplitude $third] 1.0]]
set gaussian [spectrum::analyse [direct_record $gaussian_lines $sigma] $fs $wide_band]
set gaussian_noise [expr {$third + $sigma * $sigma * ($wide_last - 8 + 1 - 15) / ($length / 2.0)}]

test spectrum-gaussian-sndr {SNDR with white gaussian noise of known variance} -body {
    list [dict get $gaussian sndr_db] [dict get $gaussian spur_bin]
} -match tenth -result [list [db [expr {$signal / $gaussian_noise}]] 288]

# The noise in a spur's lobe moves its power by twice the square root of their ratio, so the
# harmonic's figure is checked with 30 dB less noise.
test spectrum-gaussian-sfdr {SFDR of the harmonic over gaussian noise} -body {
    set result [spectrum::analyse [direct_record $gaussian_lines [expr {$sigma / 30.0}]] $fs $wide_band]
    list [dict get $result sfdr_db] [dict get $result spur_bin]
} -match tenth -result {80.0 288}

# a 20 kHz tone between bins (81.92), as the model runs it
set off_bin [expr {20e3 / $bin_hz}]
set off_third [expr {$signal * pow(10.0, -8.0)}]
set off_record [direct_record [list [list $off_bin [amplitude $signal] 0.2] \
    [list [expr {3 * $off_bin}] [amplitude $off_third] 0.5]] 1e-4]
set off_noise [expr {$off_third + 1e-8 * ($band_last - 8 + 1 - 15) / ($length / 2.0)}]

test spectrum-between-bins-given {a tone between bins, with -fin} -body {
    set result [spectrum::analyse $off_record $fs $band -fin 20e3]
    list [dict get $result signal_bin] [db [dict get $result signal_power]] \
        [dict get $result sfdr_db] [dict get $result sndr_db] [dict get $result spur_bin]
} -match tenth -result [list 82 [db $signal] 80.0 [db [expr {$signal / $off_noise}]] 246]

test spectrum-between-bins-found {the same tone found as the largest bin} -body {
    set result [spectrum::analyse $off_record $fs $band]
    list [dict get $result signal_bin] [dict get $result sfdr_db] [dict get $result sndr_db]
} -match tenth -result [list 82 80.0 [db [expr {$signal / $off_noise}]]]

# A small tone in noise shaped by (1 - z^-1)^2 lies about 30 dB above the floor about it but
# below the band's median lobe, and under the largest bins near the band edge.
set shaped [with_lines [noise $length 1.0 1 9] {{96 1e-4 0.0}}]

test spectrum-shaped-given {with -fin, a small tone in shaped noise is measured against the floor about it} -body {
    set result [spectrum::analyse $shaped $fs $band -fin [expr {96 * $bin_hz}]]
    list [dict get $result signal_bin] [db [dict get $result signal_power]]
} -match tenth -result [list 96 [db 5e-9]]

test spectrum-shaped-found {without -fin, the largest bin is shaped noise, which is no signal} -body {
    spectrum::analyse $shaped $fs $band
} -returnCodes error -match glob -result {*no signal in band*}

# swapped signal and harmonic: a weak tone on bin 96 and a tone 40 dB above it on bin 288, where
# the weak tone's third harmonic would fall
set weak [expr {$signal * 1e-4}]
set swapped_record [line_record [concat [list [list 96 [amplitude $weak] 0.1] [list 288 [amplitude $signal] 0.9]] \
    [comb_lines [amplitude $comb_line]]]]
set comb_noise [expr {$comb_in_band * $comb_line}]

test spectrum-swapped-given {with -fin on the weak tone, the figures follow it and the strong tone is its third harmonic} -body {
    set result [spectrum::analyse $swapped_record $fs $band -fin [expr {96 * $bin_hz}]]
    list [dict get $result signal_bin] [dict get $result spur_bin] [dict get $result sfdr_db] \
        [dict get $result thd_db] [dict get $result sndr_db]
} -match tenth -result [list 96 288 -40.0 40.0 [db [expr {$weak / ($signal + $comb_noise)}]]]

test spectrum-swapped-found {without -fin, the largest bin is the signal and the weak tone is its worst spur} -body {
    set result [spectrum::analyse $swapped_record $fs $band]
    list [dict get $result signal_bin] [dict get $result spur_bin] [dict get $result sfdr_db] \
        [dict get $result sndr_db]
} -match tenth -result [list 288 96 40.0 [db [expr {$signal / ($weak + $comb_noise)}]]]

# aliasing: a tone on bin 10016 in a band to bin 29470 (0.45 fs, ending between two comb lines);
# harmonic 4 at bin 40064 folds about fs / 2 to 25472, 7 at 70112 folds about fs to 4576, and 3
# at 30048 stays out of band
set alias_band [expr {29470 * $bin_hz}]
set alias_last [expr {int(floor($alias_band / $bin_hz))}]
set alias_dbc {2 -86.0 3 -60.0 4 -72.0 7 -79.0}
set alias_lines [list [list 10016 [amplitude $signal] 0.0]]
set alias_distortion 0.0
foreach {order dbc} $alias_dbc {
    set power [expr {$signal * pow(10.0, $dbc / 10.0)}]
    set bin [expr {round(fmod($order * 10016, $length))}]
    lappend alias_lines [list $bin [amplitude $power] [expr {0.3 * $order}]]
    if {$order != 3} {
        set alias_distortion [expr {$alias_distortion + $power}]
    }
}
set alias_comb [expr {$signal * 1e-10}]
set alias [spectrum::analyse [line_record [concat $alias_lines [comb_lines [amplitude $alias_comb]]]] $fs $alias_band]
set alias_noise [expr {$alias_distortion + [comb_count 8 $alias_last] * $alias_comb}]

test spectrum-alias-spur {the fourth harmonic, folded about fs / 2, is the worst spur} -body {
    list [dict get $alias spur_bin] [dict get $alias sfdr_db]
} -match tenth -result {25472 72.0}

test spectrum-alias-figures {SNDR and THD count the folded harmonics and not the third} -body {
    list [dict get $alias sndr_db] [dict get $alias thd_db]
} -match tenth -result [list [db [expr {$signal / $alias_noise}]] [db [expr {$alias_distortion / $signal}]]]

test spectrum-alias-bins {folded bins and the band of each harmonic} -body {
    set bins {}
    foreach harmonic [dict get $alias harmonics] {
        lappend bins [dict get $harmonic bin] [dict get $harmonic in_band]
    }
    set bins
} -result {20032 1 30048 0 25472 1 15456 1 5440 1 4576 1 14592 1 24608 1}

# Unequal spurs in both orders, one of them not a harmonic (672 is the seventh). The 32 lobes
# about a bin on a multiple of 32 step through every offset from the comb's lines, and the two
# middle ones hold the two halves of one line, so the floor about either spur is half a line.
proc spur_case {first_dbc second_dbc} {
    set lines [list [list 96 [amplitude $::signal] 0.0]]
    lappend lines [list 320 [amplitude [expr {$::signal * pow(10.0, $first_dbc / 10.0)}]] 0.5]
    lappend lines [list 672 [amplitude [expr {$::signal * pow(10.0, $second_dbc / 10.0)}]] 1.5]
    set result [spectrum::analyse [line_record [concat $lines [comb_lines [amplitude $::comb_line]]]] $::fs $::band]
    set spurs [dict get $result spurs]
    list [dict get $result spur_bin] [dict get $result sfdr_db] [dict get [lindex $spurs 0] bin] \
        [dict get [lindex $spurs 1] bin] [expr {[dict get $result spur_floor] / $::comb_line}]
}
set spur_79 [db [expr {$signal / ($signal * pow(10.0, -7.9) - 0.5 * $comb_line)}]]

test spectrum-spurs-lower-first {the larger spur above the smaller} -body {
    spur_case -84.0 -79.0
} -match tenth -result [list 672 $spur_79 672 320 0.5]

test spectrum-spurs-lower-last {the larger spur below the smaller} -body {
    spur_case -79.0 -84.0
} -match tenth -result [list 320 $spur_79 320 672 0.5]

# spurs against the floor

# The -3 dBFS tone of the model's former record (bin 83 of 65,536) in shaped noise about as deep
# as the model's at the band edge, where the largest lobe of noise alone stands about 79 dB under
# the tone.
set quiet_tone [list 83 [amplitude $signal] 0.3]
set quiet_noise [noise $length 0.75 1 9]
set quiet [spectrum::analyse [with_lines $quiet_noise [list $quiet_tone]] $fs $band -fin [expr {83 * $bin_hz}]]

test spectrum-floor-no-spur {a tone in shaped noise has no spur above the floor, and its SFDR is the limit} -body {
    list [dict get $quiet spur_found] [dict get $quiet sfdr_bound] \
        [expr {[dict get $quiet sfdr_db] - [db [expr {[dict get $quiet signal_power] / [dict get $quiet limit_power]}]]}] \
        [expr {[dict get $quiet limit_bin] > 0.75 * $band_last}]
} -match tenth -result {0 1 0.0 1}

# A spur as large as the limit, where the limit is set, must not read a higher SFDR than the
# record without it: found, it reads at least its own level, and unfound, the limit stays.
test spectrum-floor-hidden-spur {a spur at the limit reads no higher SFDR than the noise alone} -body {
    set hidden [list [dict get $quiet limit_bin] [amplitude [dict get $quiet limit_power]] 1.0]
    set result [spectrum::analyse [with_lines $quiet_noise [list $quiet_tone $hidden]] $fs $band \
        -fin [expr {83 * $bin_hz}]]
    expr {[dict get $result sfdr_db] <= [dict get $quiet sfdr_db] + 0.1}
} -result 1

# A spur four times the median lobe about it, in white noise. The noise in the spur's own lobe
# adds a cross term with the spur that moved single readings by up to 2.5 dB either way, so the
# case takes 16 draws and compares the power mean of the readings with that of the spurs. The
# record is 4,096 points because the lobe statistics do not depend on its length.
test spectrum-floor-6db-spur {a spur 6 dB over the median lobe is found and reads within 1 dB} -body {
    set count 4096
    set tone [list 83 [amplitude $signal] 0.0]
    set found 0
    set read 0.0
    set true 0.0
    for {set draw 1} {$draw <= 16} {incr draw} {
        set record [with_lines [noise $count 1e-3 0 $draw] [list $tone]]
        set spur [expr {4.0 * [median_lobe [spectrum::powers $record] 530]}]
        set result [spectrum::analyse [with_lines $record [list [list 530 [amplitude $spur] [expr {0.4 * $draw}]]]] \
            $fs $wide_band -fin [expr {83 * $fs / $count}]]
        set reading 0.0
        foreach candidate [dict get $result lobes] {
            lassign $candidate bin power
            if {abs($bin - 530) <= 2} {
                set reading [expr {max($reading, $power)}]
            }
        }
        foreach entry [dict get $result spurs] {
            if {abs([dict get $entry bin] - 530) <= 2} {
                incr found
            }
        }
        set read [expr {$read + $reading}]
        set true [expr {$true + $spur}]
    }
    set error [db [expr {$read / $true}]]
    puts [format "spectrum: a 6 dB spur found in %d of 16 draws, power mean read %+.2f dB" $found $error]
    list [expr {$found >= 8}] [expr {abs($error) < 1.0}]
} -result {1 1}

# A -85 dBc third harmonic of the model's tone (bin 331 of 262,144) in shaped noise that puts the
# limit 3.4 dB under it at the band edge; the harmonic stands 35 dB over its own floor.
test spectrum-floor-third-long {a -85 dBc third harmonic in shaped noise reads within 1 dB at 262,144 points} -body {
    set count 262144
    set record [with_lines [noise $count 0.3 1 13] [list [list 331 [amplitude $signal] 0.2] \
        [list 993 [amplitude [expr {$signal * pow(10.0, -8.5)}]] 0.9]]]
    set start [clock microseconds]
    set result [spectrum::analyse $record $fs $band -fin [expr {331 * $fs / $count}]]
    puts [format "spectrum: one 262,144-point analysis took %.2f s" [expr {([clock microseconds] - $start) / 1e6}]]
    if {[dict get $result spur_bin] != 993 || ![dict get $result spur_found] || [dict get $result sfdr_bound]} {
        return "spur at [dict get $result spur_bin], found [dict get $result spur_found], bound [dict get $result sfdr_bound]"
    }
    dict get $result sfdr_db
} -match decibel -result 85.0

# A harmonic and a spur elsewhere, in both orders of size, 40 dB over shaped noise; 16,384 points
# resolve them, so the case runs at a quarter of the model's former length.
proc noisy_spur_case {third_dbc other_dbc} {
    set count 16384
    set lines [list [list 23 [amplitude $::signal] 0.0]]
    lappend lines [list 69 [amplitude [expr {$::signal * pow(10.0, $third_dbc / 10.0)}]] 0.7]
    lappend lines [list 150 [amplitude [expr {$::signal * pow(10.0, $other_dbc / 10.0)}]] 2.1]
    set result [spectrum::analyse [with_lines [noise $count 0.01 1 17] $lines] $::fs $::band \
        -fin [expr {23 * $::fs / $count}]]
    set spurs [dict get $result spurs]
    list [dict get $result spur_bin] [dict get $result sfdr_db] [dict get [lindex $spurs 0] bin] \
        [dict get [lindex $spurs 1] bin]
}

test spectrum-floor-harmonic-larger {in noise, a harmonic larger than a spur elsewhere} -body {
    noisy_spur_case -80.0 -84.0
} -match tenth -result {69 80.0 69 150}

test spectrum-floor-harmonic-smaller {in noise, a harmonic smaller than a spur elsewhere} -body {
    noisy_spur_case -84.0 -80.0
} -match tenth -result {150 80.0 150 69}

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
    spectrum::analyse $closed_record $fs $band -fin [expr {352 * $bin_hz}]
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
