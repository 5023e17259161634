package require Tcl 8.6
package provide marvix_spectrum 1.0

namespace eval spectrum {
    namespace export read_codes analyse powers window fft_real

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # 7-term Blackman-Harris, periodic form, so that a tone on a bin centre falls on exactly 13 bins
    variable coefficients {
        0.27105140069342 0.43329793923448 0.21812299954311 0.06592544638803
        0.01081174209837 0.00077658482522 0.00001388721735
    }

    # half-width of the window's main lobe in bins, for a tone anywhere between two bins
    variable lobe 7

    variable minimum_length 1024
    variable maximum_length 1048576

    # a signal lobe must stand this far above the median lobe about it, in power
    variable signal_floor 100.0
    variable neighbours 16

    # On noise a 15-bin lobe of this window sums about 4.4 independent exponential terms (the
    # eigenvalues of its bin covariance), so it passes four times its median about once in 3,300
    # lobes. A spur must therefore leave three times its floor once the floor is taken out, where
    # a spur 6 dB over the median lobe leaves about four.
    variable spur_margin 3.0
    variable floor_pairs 4
}

proc spectrum::fail {message} {
    return -level 2 -code error -errorcode {SPECTRUM} "spectrum: $message"
}

# input

proc spectrum::read_codes {path count} {
    variable number

    if {![string is entier -strict $count] || $count < 1} {
        fail "expected count is not a positive integer: \"$count\""
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read codes from $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    if {$text eq ""} {
        fail "$path holds no codes, expected $count"
    }
    set codes {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set value [string trim $line]
        if {![regexp $number $value]} {
            fail "$path line $line_number is not a number: \"$line\""
        }
        lappend codes [expr {double($value)}]
    }
    if {[llength $codes] != $count} {
        fail "$path holds [llength $codes] codes, expected $count"
    }
    return $codes
}

# window and transform

proc spectrum::window {length} {
    variable coefficients
    set step [expr {2.0 * acos(-1.0) / $length}]
    set weights {}
    for {set index 0} {$index < $length} {incr index} {
        set angle [expr {$step * $index}]
        set weight 0.0
        set order 0
        foreach coefficient $coefficients {
            set term [expr {$coefficient * cos($order * $angle)}]
            set weight [expr {$order % 2 ? $weight - $term : $weight + $term}]
            incr order
        }
        lappend weights $weight
    }
    return $weights
}

proc spectrum::fft_complex {realName imagName} {
    upvar 1 $realName real $imagName imag
    set count [llength $real]
    set pi [expr {acos(-1.0)}]

    # bit reversal
    set reversed 0
    for {set index 0} {$index < $count - 1} {incr index} {
        if {$index < $reversed} {
            set swap [lindex $real $index]
            lset real $index [lindex $real $reversed]
            lset real $reversed $swap
            set swap [lindex $imag $index]
            lset imag $index [lindex $imag $reversed]
            lset imag $reversed $swap
        }
        set bit [expr {$count >> 1}]
        while {$reversed & $bit} {
            set reversed [expr {$reversed ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set reversed [expr {$reversed | $bit}]
    }

    # twiddles
    set half [expr {$count / 2}]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $half} {incr index} {
        set angle [expr {-2.0 * $pi * $index / $count}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }

    # butterflies
    for {set span 1} {$span < $count} {set span [expr {$span * 2}]} {
        set stride [expr {$half / $span}]
        for {set offset 0} {$offset < $span} {incr offset} {
            set twiddle [expr {$offset * $stride}]
            set wr [lindex $cosines $twiddle]
            set wi [lindex $sines $twiddle]
            for {set top $offset} {$top < $count} {incr top [expr {2 * $span}]} {
                set bottom [expr {$top + $span}]
                set br [lindex $real $bottom]
                set bi [lindex $imag $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imag $top]
                lset real $bottom [expr {$ar - $tr}]
                lset imag $bottom [expr {$ai - $ti}]
                lset real $top [expr {$ar + $tr}]
                lset imag $top [expr {$ai + $ti}]
            }
        }
    }
}

# power of each bin from 0 to length/2 of a real record; the even and odd samples go through one
# complex transform of half the length, and the two spectra are separated afterwards
proc spectrum::fft_real {values} {
    set length [llength $values]
    set half [expr {$length / 2}]
    set real {}
    set imag {}
    foreach {even odd} $values {
        lappend real $even
        lappend imag $odd
    }
    fft_complex real imag

    set step [expr {-2.0 * acos(-1.0) / $length}]
    set powers {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set mirror [expr {($half - $bin) % $half}]
        set index [expr {$bin % $half}]
        set zr [lindex $real $index]
        set zi [lindex $imag $index]
        set mr [lindex $real $mirror]
        set mi [lindex $imag $mirror]
        set er [expr {0.5 * ($zr + $mr)}]
        set ei [expr {0.5 * ($zi - $mi)}]
        set or [expr {0.5 * ($zi + $mi)}]
        set oi [expr {-0.5 * ($zr - $mr)}]
        set cosine [expr {cos($step * $bin)}]
        set sine [expr {sin($step * $bin)}]
        set xr [expr {$er + $cosine * $or - $sine * $oi}]
        set xi [expr {$ei + $cosine * $oi + $sine * $or}]
        lappend powers [expr {$xr * $xr + $xi * $xi}]
    }
    return $powers
}

# one-sided power of bins 0 to length/2, scaled so that a tone of amplitude A sums to A^2/2 over
# its lobe
proc spectrum::powers {samples} {
    variable number
    variable minimum_length
    variable maximum_length

    set length [llength $samples]
    if {$length < $minimum_length || $length > $maximum_length || ($length & ($length - 1))} {
        fail "record of $length samples is not a power of two from $minimum_length to $maximum_length"
    }
    set weights [window $length]
    set windowed {}
    set index 0
    set energy 0.0
    foreach value $samples weight $weights {
        if {![regexp $number [string trim $value]]} {
            fail "sample $index is not a number: \"$value\""
        }
        lappend windowed [expr {$value * $weight}]
        set energy [expr {$energy + $weight * $weight}]
        incr index
    }

    set scale [expr {2.0 / ($length * $energy)}]
    set powers {}
    foreach power [fft_real $windowed] {
        lappend powers [expr {$power * $scale}]
    }
    return $powers
}

# analysis

proc spectrum::lobe_power {powers center first last excluded} {
    variable lobe
    set sum 0.0
    set from [expr {max($first, $center - $lobe)}]
    set to [expr {min($last, $center + $lobe)}]
    for {set bin $from} {$bin <= $to} {incr bin} {
        if {![dict exists $excluded $bin]} {
            set sum [expr {$sum + [lindex $powers $bin]}]
        }
    }
    return $sum
}

proc spectrum::alias_bin {frequency length} {
    set folded [expr {fmod($frequency, double($length))}]
    if {$folded > $length / 2.0} {
        set folded [expr {$length - $folded}]
    }
    return $folded
}

proc spectrum::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    expr {0.5 * ([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]])}
}

# The floor beside a lobe is the median lobe about it, taken in pairs at equal distances on
# either side. A distance at which either lobe falls outside the spectrum or touches the signal's
# bins is left out. Shaped noise rises as a power of frequency, steeply enough near the signal
# that a plain median would rest on the two nearest lobes, so every lobe is first scaled to the
# centre by the slope of log power against log frequency. The slope is the median over the
# farther half of the pairs, since a near pair is too short to read one. Near the DC lobe, where
# fewer pairs fit, the median of every lobe that fits is taken as it is. Returns an empty string
# when no lobe fits.
proc spectrum::floor_about {sums centre first reach skip_from skip_to} {
    variable lobe
    variable neighbours
    variable floor_pairs
    set width [expr {2 * $lobe + 1}]
    set pairs {}
    set single {}
    for {set step 1} {$step <= $neighbours} {incr step} {
        set distance [expr {$step * $width}]
        set fitting {}
        foreach other [list [expr {$centre - $distance}] [expr {$centre + $distance}]] {
            if {$other - $lobe >= $first && $other <= $reach
                    && ($other + $lobe < $skip_from || $other - $lobe > $skip_to)} {
                lappend fitting [lindex $sums $other]
            }
        }
        lappend single {*}$fitting
        if {[llength $fitting] == 2} {
            lappend pairs [list $distance {*}$fitting]
        }
    }
    if {[llength $pairs] < $floor_pairs} {
        if {![llength $single]} {
            return ""
        }
        return [median $single]
    }

    # slope
    set slopes {}
    foreach pair [lrange $pairs [expr {[llength $pairs] / 2}] end] {
        lassign $pair distance below above
        if {$below > 0.0 && $above > 0.0} {
            lappend slopes [expr {log($above / $below) / log(double($centre + $distance) / ($centre - $distance))}]
        }
    }
    set slope [expr {[llength $slopes] ? [median $slopes] : 0.0}]

    set scaled {}
    foreach pair $pairs {
        lassign $pair distance below above
        lappend scaled [expr {$below * pow(double($centre) / ($centre - $distance), $slope)}] \
            [expr {$above * pow(double($centre) / ($centre + $distance), $slope)}]
    }
    median $scaled
}

proc spectrum::analyse {samples fs band args} {
    variable number
    variable lobe
    variable signal_floor
    variable neighbours
    variable spur_margin

    # options
    set fin ""
    set harmonics 9
    foreach {name value} $args {
        switch -- $name {
            -fin {
                if {![regexp $number $value] || $value <= 0} {
                    fail "-fin is not a positive frequency: \"$value\""
                }
                set fin [expr {double($value)}]
            }
            -harmonics {
                if {![string is entier -strict $value] || $value < 1} {
                    fail "-harmonics is not a positive integer: \"$value\""
                }
                set harmonics $value
            }
            default {
                fail "unknown option \"$name\", expected -fin or -harmonics"
            }
        }
    }
    if {[llength $args] % 2} {
        fail "option [lindex $args end] has no value"
    }
    foreach {what value} [list fs $fs band $band] {
        if {![regexp $number $value] || $value <= 0} {
            fail "$what is not a positive frequency: \"$value\""
        }
    }
    if {$band > $fs / 2.0} {
        fail "band $band Hz is above half the sampling rate $fs Hz"
    }

    set powers [powers $samples]
    set length [llength $samples]

    # band
    set bin_hz [expr {double($fs) / $length}]
    set last [expr {int(floor($band / $bin_hz + 1e-9))}]
    set first [expr {$lobe + 1}]
    if {$last < $first + 2 * $lobe} {
        fail "band $band Hz holds too few bins of $bin_hz Hz above the DC lobe"
    }
    set excluded {}
    for {set bin 0} {$bin < $first} {incr bin} {
        dict set excluded $bin dc
    }

    # signal
    if {$fin eq ""} {
        set signal_bin $first
        for {set bin $first} {$bin <= $last} {incr bin} {
            if {[lindex $powers $bin] > [lindex $powers $signal_bin]} {
                set signal_bin $bin
            }
        }
    } else {
        set nominal [expr {$fin / $bin_hz}]
        if {$nominal < $first || round($nominal) > $last} {
            fail "-fin $fin Hz is not in the band between the DC lobe and $band Hz"
        }
        set signal_bin [expr {int(round($nominal))}]
    }
    set signal_power [lobe_power $powers $signal_bin $first $last $excluded]
    set weighted 0.0
    set signal_from [expr {max($first, $signal_bin - $lobe)}]
    set signal_to [expr {min($last, $signal_bin + $lobe)}]
    for {set bin $signal_from} {$bin <= $signal_to} {incr bin} {
        set weighted [expr {$weighted + $bin * [lindex $powers $bin]}]
        dict set excluded $bin signal
    }
    set signal_centre [expr {$signal_power > 0.0 ? $weighted / $signal_power : double($signal_bin)}]
    if {$fin ne ""} {
        set signal_centre [expr {$fin / $bin_hz}]
    }

    # The signal must stand clear of the floor about it, taken as the median of up to 16 lobes on
    # each side, because shaped noise rises by orders of magnitude across the band.
    set width [expr {2 * $lobe + 1}]
    set lobes {}
    foreach direction {-1 1} {
        for {set step 1} {$step <= $neighbours} {incr step} {
            set centre [expr {$signal_bin + $direction * $step * $width}]
            if {$centre - $lobe < $first || $centre + $lobe > $last} {
                break
            }
            lappend lobes [lobe_power $powers $centre $first $last {}]
        }
    }
    if {![llength $lobes]} {
        fail "band $band Hz holds no lobe beside the signal to measure its floor"
    }
    set floor [median $lobes]
    if {$signal_power <= 0.0 || $signal_power < $signal_floor * $floor} {
        fail [format "no signal in band: %.3g at bin %d against a median lobe of %.3g about it" \
            $signal_power $signal_bin $floor]
    }

    # noise and distortion
    set noise_power 0.0
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {![dict exists $excluded $bin]} {
            set noise_power [expr {$noise_power + [lindex $powers $bin]}]
        }
    }
    if {$noise_power <= 0.0} {
        fail "no noise or distortion in band, so SNDR is unbounded"
    }

    # harmonics, folded into the first Nyquist zone
    set harmonic_list {}
    set thd_power 0.0
    set taken $excluded
    for {set order 2} {$order <= $harmonics} {incr order} {
        set folded [alias_bin [expr {$order * $signal_centre}] $length]
        set bin [expr {int(round($folded))}]
        set in_band [expr {$bin >= $first && $bin <= $last}]
        set power 0.0
        if {$in_band} {
            set power [lobe_power $powers $bin $first $last $taken]
            set from [expr {max($first, $bin - $lobe)}]
            set to [expr {min($last, $bin + $lobe)}]
            for {set index $from} {$index <= $to} {incr index} {
                dict set taken $index harmonic
            }
            set thd_power [expr {$thd_power + $power}]
        }
        lappend harmonic_list [dict create order $order bin $bin in_band $in_band power $power]
    }

    # lobes about every bin that a floor beside the band can reach
    set reach [expr {min($length / 2 - $lobe, $last + $neighbours * $width)}]
    set sums [lrepeat [expr {$reach + 1}] 0.0]
    for {set centre [expr {$first + $lobe}]} {$centre <= $reach} {incr centre} {
        set sum 0.0
        foreach power [lrange $powers [expr {$centre - $lobe}] [expr {$centre + $lobe}]] {
            set sum [expr {$sum + $power}]
        }
        lset sums $centre $sum
    }

    # Candidates are the lobes about every bin of the band, harmonic or not, that is the largest
    # of its own lobe, less their floor. A smaller peak on a spur's skirt would take most of the
    # spur into a lobe off its centre.
    set candidates {}
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {[dict exists $excluded $bin]} {
            continue
        }
        set power [lindex $powers $bin]
        set peak 1
        set from [expr {max($first, $bin - $lobe)}]
        set to [expr {min($last, $bin + $lobe)}]
        for {set neighbour $from} {$neighbour <= $to} {incr neighbour} {
            if {![dict exists $excluded $neighbour] && [lindex $powers $neighbour] > $power} {
                set peak 0
                break
            }
        }
        if {!$peak} {
            continue
        }
        set floor [floor_about $sums $bin $first $reach $signal_from $signal_to]
        if {$floor eq ""} {
            fail "no lobe beside bin $bin to measure its floor"
        }
        set sum [lobe_power $powers $bin $first $last $excluded]
        lappend candidates [list $bin [expr {$sum - $floor}] $floor]
    }
    if {![llength $candidates]} {
        fail "no spur in band outside the signal lobe"
    }

    # A spur is a lobe that stands above its floor by the margin, and a lobe overlapping a larger
    # spur's is the same spur. The limit is the largest spur that could go unfound anywhere in the
    # band, one whose lobe holds no noise.
    set found {}
    set limit_power 0.0
    set limit_bin -1
    set nearest [lindex $candidates 0]
    set nearest_ratio -Inf
    foreach candidate $candidates {
        lassign $candidate bin power floor
        set unfound [expr {($spur_margin + 1.0) * $floor}]
        if {$unfound > $limit_power} {
            set limit_power $unfound
            set limit_bin $bin
        }
        if {$power > $spur_margin * $floor} {
            lappend found $candidate
        }
        if {$floor > 0.0 && $power / $floor > $nearest_ratio} {
            set nearest_ratio [expr {$power / $floor}]
            set nearest $candidate
        }
    }
    set spurs {}
    foreach candidate [lsort -real -decreasing -index 1 $found] {
        lassign $candidate bin power floor
        set distinct 1
        foreach spur $spurs {
            if {abs([dict get $spur bin] - $bin) < $width} {
                set distinct 0
                break
            }
        }
        if {$distinct} {
            lappend spurs [dict create bin $bin power $power floor $floor]
        }
    }

    # SFDR is the signal over the largest found spur or over the limit, whichever is larger, so
    # that it never reads above what a spur hidden in the noise would give. sfdr_bound is 1 when
    # the limit sets it, and the figure is then only a lower bound. With no spur found, spur_bin
    # and spur_power describe the lobe that stands highest over its floor.
    if {[llength $spurs]} {
        set spur_found 1
        set spur [lindex $spurs 0]
        set spur_bin [dict get $spur bin]
        set spur_power [dict get $spur power]
        set spur_floor [dict get $spur floor]
    } else {
        set spur_found 0
        lassign $nearest spur_bin spur_power spur_floor
    }
    if {$spur_found && $spur_power >= $limit_power} {
        set sfdr_bound 0
        set worst $spur_power
    } else {
        set sfdr_bound 1
        set worst $limit_power
    }
    if {$worst <= 0.0} {
        fail "no spur above the floor and no floor to bound the SFDR"
    }

    set result [dict create \
        sndr_db [expr {10.0 * log10($signal_power / $noise_power)}] \
        sfdr_db [expr {10.0 * log10($signal_power / $worst)}] \
        sfdr_bound $sfdr_bound \
        thd_db [expr {$thd_power > 0.0 ? 10.0 * log10($thd_power / $signal_power) : "-Inf"}] \
        signal_bin $signal_bin \
        signal_hz [expr {$signal_bin * $bin_hz}] \
        signal_power $signal_power \
        noise_power $noise_power \
        thd_power $thd_power \
        spur_bin $spur_bin \
        spur_hz [expr {$spur_bin * $bin_hz}] \
        spur_power $spur_power \
        spur_floor $spur_floor \
        spur_found $spur_found \
        spurs $spurs \
        lobes $candidates \
        limit_bin $limit_bin \
        limit_hz [expr {$limit_bin * $bin_hz}] \
        limit_power $limit_power \
        band_bins [list $first $last] \
        bin_hz $bin_hz \
        harmonics $harmonic_list]
    return $result
}
