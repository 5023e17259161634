package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl spectrum.tcl]
set cases [file join $here cases]
set records [file join $root build tests noise]
file mkdir $cases $records
set fs 16e6

# the model under a driver that writes its noise terms each period
set binary [file join $records noise_bench]
set sources [lsearch -all -inline -not [lsort [glob [file join $root model *.sv]]] */bench.sv]
testConstraint verilator [expr {[auto_execok verilator] ne ""}]
if {[testConstraint verilator]} {
    file delete $binary
    catch {
        exec verilator --binary -O3 -Wno-fatal -Wno-lint -Wno-style --timing --top-module noise_bench \
            -Mdir [file join $records obj] -o ../noise_bench [file join $here noise_bench.sv] {*}$sources \
            > [file join $records verilator.log] 2>@1
    }
}
testConstraint built [file executable $binary]

# the tt figures of a model bench run, every noise term on and the units uneven
proc parameters {args} {
    set values [dict create period_s 62.5e-9 common_v 0.6 band_hz 250e3 delay_periods 0.008 \
        rsource_ohm 100 rin_p_ohm 9700 rin_n_ohm 9700 cco_gain 1 sro_gain 1 \
        input_noise_vrms 21.7e-6 gain_noise_rms 124e-6 dac_gm_id_per_v 6.2 \
        vbp_flicker_1hz_v2_per_hz 1.28e-10 vbp_flicker_alpha 1.0 \
        unit_flicker_1hz_a2_per_hz 1.2e-19 unit_flicker_alpha 1.0 flicker_low_hz 1]
    foreach ring {p n} {
        dict set values cco_${ring}_i0_a 76e-6
        dict set values cco_${ring}_f0_hz 19.2e6
        dict set values cco_${ring}_f1_hz_per_a 0.116e12
        dict set values cco_${ring}_f2_hz_per_a2 0
        dict set values cco_${ring}_f3_hz_per_a3 0
        dict set values cco_${ring}_v0_v 0.53
        dict set values cco_${ring}_v1_v_per_a 1840
        dict set values cco_${ring}_v2_v_per_a2 0
        dict set values cco_${ring}_v3_v_per_a3 0
        dict set values cco_${ring}_fm_noise_hz2_per_hz 1.4
    }
    foreach ring {a b} {
        dict set values sro_${ring}_fl_hz 1.23e6
        dict set values sro_${ring}_fh_hz 6.9e6
        for {set index 0} {$index < 18} {incr index} {
            dict set values sro_${ring}_crossing$index [expr {($index + 1) / 18.0}]
        }
    }
    for {set unit 0} {$unit < 18} {incr unit} {
        dict set values dac_unit${unit}_a [expr {7.74e-6 * (1.0 + 0.002 * ($unit - 8.5))}]
    }
    set values [dict merge $values $args]
    set lines {}
    dict for {name value} $values {
        lappend lines "$name $value"
    }
    set path [file join $::cases noise_parameters.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# the record's lines, each a list of its columns
proc run_bench {parameters what cycles args} {
    set path [file join $::records $what.txt]
    file delete $path
    exec $::binary +params=$parameters +what=$what +record=$path +cycles=$cycles {*}$args
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc column {lines index} {
    lmap line $lines {lindex $line $index}
}

# Slope and level of a sequence's one-sided density S = K / f^alpha: bin powers over the bin width
# fs / N, averaged in tenth-decade bands from low to high, and a straight line through log S
# against log f. Returns alpha and the line's density at mid, in units^2/Hz.
proc density_fit {samples fs low high mid} {
    set length [llength $samples]
    set bin_hz [expr {$fs / $length}]
    # the window's lobe spreads a steep density over about seven bins
    if {$low < 30 * $bin_hz || $high > $fs / 2.0} {
        error "density fit: $low to $high Hz lies outside 30 bins to fs / 2"
    }
    set powers [spectrum::powers $samples]
    set xs {}
    set ys {}
    set bands [expr {round(10.0 * log10($high / $low))}]
    for {set band 0} {$band < $bands} {incr band} {
        set first [expr {int(ceil($low * 10.0 ** ($band / 10.0) / $bin_hz))}]
        set last [expr {int(floor($low * 10.0 ** (($band + 1) / 10.0) / $bin_hz))}]
        set sum 0.0
        for {set bin $first} {$bin <= $last} {incr bin} {
            set sum [expr {$sum + [lindex $powers $bin]}]
        }
        lappend xs [expr {log10(sqrt($first * $last) * $bin_hz)}]
        lappend ys [expr {log10($sum / ($last - $first + 1) / $bin_hz)}]
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set alpha [expr {-$sxy / $sxx}]
    list $alpha [expr {10.0 ** ($mean_y - $alpha * (log10($mid) - $mean_x))}]
}

# a sequence's fit against K / f^alpha: the slope within 0.1 and the level within 1 dB
proc check_flicker {fit level alpha mid} {
    lassign $fit measured density
    set error_db [expr {10.0 * log10($density / ($level * $mid ** -$alpha))}]
    if {abs($measured - $alpha) > 0.1} {
        error [format "slope %.3f against %.3f" $measured $alpha]
    }
    if {abs($error_db) > 1.0} {
        error [format "level %.2f dB from K at %g Hz" $error_db $mid]
    }
    format "%.2f %.1f" $measured $error_db
}

# the density fit on a known answer

test density-fit-white {white noise of variance s^2 reads slope 0 and 2 s^2 / fs} -body {
    expr {srand(7)}
    set samples {}
    for {set index 0} {$index < 65536} {incr index} {
        lappend samples [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand()) * 3e-3}]
    }
    lassign [density_fit $samples $fs 10e3 7e6 300e3] alpha density
    list [expr {abs($alpha) < 0.03}] [expr {abs(10.0 * log10($density / (2.0 * 9e-6 / $fs))) < 0.3}]
} -result {1 1}

test density-fit-twice {white noise with twice its variance fails the level check} -body {
    expr {srand(7)}
    set samples {}
    for {set index 0} {$index < 65536} {incr index} {
        lappend samples [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand()) * 3e-3 * sqrt(2.0)}]
    }
    check_flicker [density_fit $samples $fs 10e3 7e6 300e3] [expr {2.0 * 9e-6 / $fs}] 1e-9 300e3
} -returnCodes error -match regexp -result {^level (2\.9|3\.0)\d dB from K}

test density-fit-too-low {a band below 30 bins fails} -body {
    density_fit [lrepeat 1024 0.0] $fs 100 1e6 1e4
} -returnCodes error -match glob -result {*outside 30 bins*}

# The 1/f sequences of the model over 2^20 periods: the gain flicker is vbp's K scaled by
# (gm/Id)^2, and each unit's flicker is the unit's own K, both from 1 Hz.
set long {}
if {[testConstraint built]} {
    set long [run_bench [parameters] flicker 1048576 +seed=11]
}

test flicker-gain-spectrum {the gain flicker follows (gm/Id)^2 K / f^alpha over three decades} -constraints built -body {
    set ::gain_fit [density_fit [column $::long 0] $fs 1e3 1e6 31.6e3]
    check_flicker $::gain_fit [expr {6.2 ** 2 * 1.28e-10}] 1.0 31.6e3
} -match regexp -result {^(0\.9|1\.0|1\.1)\d -?0\.\d$}

test flicker-unit-spectrum {a unit's flicker follows K / f^alpha over three decades} -constraints built -body {
    set ::unit_fit [density_fit [column $::long 1] $fs 1e3 1e6 31.6e3]
    check_flicker $::unit_fit 1.2e-19 1.0 31.6e3
} -match regexp -result {^(0\.9|1\.0|1\.1)\d -?0\.\d$}

test flicker-unit-twice {the same sequence against twice its K fails} -constraints built -body {
    check_flicker $::unit_fit 2.4e-19 1.0 31.6e3
} -returnCodes error -match glob -result {level -* dB from K*}

test flicker-gain-without-gm-id {the gain flicker against vbp's K unscaled fails} -constraints built -body {
    check_flicker $::gain_fit 1.28e-10 1.0 31.6e3
} -returnCodes error -match glob -result {level * dB from K*}

test flicker-steep {a slope of 1.4 is followed over three decades} -constraints built -body {
    set lines [run_bench [parameters unit_flicker_1hz_a2_per_hz 1e-16 unit_flicker_alpha 1.4] flicker 262144 +seed=12]
    check_flicker [density_fit [column $lines 1] $fs 2e3 2e6 63e3] 1e-16 1.4 63e3
} -match regexp -result {^1\.[345]\d -?0\.\d$}

test flicker-slope-garbled {a garbled slope fails the run} -constraints built -body {
    run_bench [parameters unit_flicker_alpha 1.0x] flicker 16
} -returnCodes error -match glob -result {*unreadable line*}

test flicker-slope-range {a slope outside 0 to 2 fails the run} -constraints built -body {
    run_bench [parameters vbp_flicker_alpha 2.5] flicker 16
} -returnCodes error -match glob -result {*slope of 2.5* outside 0 to 2*}

test flicker-missing {a parameter file without the unit flicker fails the run} -constraints built -body {
    set path [parameters]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^unit_flicker_1hz_a2_per_hz .*$} $text ""]
    close $channel
    run_bench $path flicker 16
} -returnCodes error -match glob -result {*no unit_flicker_1hz_a2_per_hz*}

# noise switches: every term draws each period whatever its factor

set switches {cco_p_noise cco_n_noise input_noise gain_thermal_noise gain_flicker_noise unit_flicker_noise}
# the record's columns of each term: the two drifts, the input, the gain's two parts, the 18 units
set term_columns {cco_p_noise 0 cco_n_noise 1 input_noise 2 gain_thermal_noise 3 gain_flicker_noise 4
    unit_flicker_noise {5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22}}

proc term {lines name} {
    concat {*}[lmap index [dict get $::term_columns $name] {column $lines $index}]
}

proc all_zero {values} {
    foreach value [concat {*}$values] {
        if {$value != 0.0} {
            return 0
        }
    }
    return 1
}

test switches-alone {a term alone draws the sequence that it draws with every term on} -constraints built -body {
    set path [parameters]
    set all [run_bench $path terms 2048 +seed=4]
    set result {}
    foreach name $::switches {
        set arguments [lmap other $::switches {expr {$other eq $name ? "+$name=1" : "+$other=0"}}]
        set alone [run_bench $path terms 2048 +seed=4 {*}$arguments]
        set others {}
        foreach other $::switches {
            if {$other ne $name} {
                lappend others [term $alone $other]
            }
        }
        lappend result [expr {[term $alone $name] eq [term $all $name]}] [all_zero $others] \
            [expr {![all_zero [list [term $alone $name]]]}]
    }
    return $result
} -result [lrepeat 18 1]

test switches-factor {a factor of 0.5 halves its term and leaves the others} -constraints built -body {
    set path [parameters]
    set all [run_bench $path terms 256 +seed=4]
    set half [run_bench $path terms 256 +seed=4 +input_noise=0.5]
    set worst 0.0
    foreach full [term $all input_noise] part [term $half input_noise] {
        set worst [expr {max($worst, abs($part - 0.5 * $full))}]
    }
    list [expr {$worst < 1e-15}] [expr {[term $half unit_flicker_noise] eq [term $all unit_flicker_noise]}]
} -result {1 1}

test switches-negative {a negative factor fails the run} -constraints built -body {
    run_bench [parameters] terms 16 +gain_flicker_noise=-1
} -returnCodes error -match glob -result {*+gain_flicker_noise must be 0 or more*}

test unit-streams {the 18 unit sequences and the gain's are distinct, and a seed repeats them} -constraints built -body {
    set path [parameters]
    set first [run_bench $path terms 256 +seed=4]
    set again [run_bench $path terms 256 +seed=4]
    set other [run_bench $path terms 256 +seed=5]
    set sequences [lmap index [concat 4 [dict get $::term_columns unit_flicker_noise]] {column $first $index}]
    list [llength [lsort -unique $sequences]] [expr {$first eq $again}] \
        [expr {[term $first unit_flicker_noise] ne [term $other unit_flicker_noise]}]
} -result {19 1 1}

test equal-units {+equal_units=1 sets every unit to the mean of the file's} -constraints built -body {
    set path [parameters]
    set uneven [run_bench $path units 0]
    set even [run_bench $path units 0 +equal_units=1]
    set mean [expr {[tcl::mathop::+ {*}$uneven] / 18.0}]
    set spread 0.0
    foreach unit $even {
        set spread [expr {max($spread, abs($unit - $mean) / $mean)}]
    }
    list [expr {[lindex $uneven 17] > [lindex $uneven 0]}] [llength [lsort -unique $even]] [expr {$spread < 1e-12}]
} -result {1 1 1}

cleanupTests
