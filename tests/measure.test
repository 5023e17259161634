package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]
file mkdir $cases

# helpers

proc close_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($got - $want) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
customMatch close close_match

proc write_file {name text} {
    set path [file join $::cases $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set period 62.5e-9
set enable_time [expr {0.5 * $period}]

proc cycle_time {cycle} {
    expr {$::enable_time + ($cycle + 0.5) * $::period}
}

# the high bits rotate with the cycle, so no reading can rely on bit order
proc bit_voltages {count cycle} {
    set voltages [lrepeat 9 0.01]
    for {set bit 0} {$bit < $count} {incr bit} {
        lset voltages [expr {($bit + $cycle) % 9}] 1.19
    }
    return $voltages
}

proc write_cycle_table {name counts {prefix ""}} {
    set header [list time]
    foreach half {a b} {
        for {set bit 0} {$bit < 9} {incr bit} {
            lappend header [expr {$prefix eq "" ? "$half$bit" : "$prefix\($half$bit)"}]
        }
    }
    lappend header chop
    set lines [list [join $header " "]]
    set cycle 0
    foreach cycle_counts $counts {
        lassign $cycle_counts count_a count_b chop
        set row [list [format %.12e [cycle_time $cycle]]]
        lappend row {*}[bit_voltages $count_a $cycle] {*}[bit_voltages $count_b $cycle]
        lappend row [expr {$chop ? 1.19 : 0.01}]
        lappend lines [join $row " "]
        incr cycle
    }
    write_file $name "[join $lines \n]\n"
}

# a code as counts for either chop phase
proc code_counts {code chop {base 2}} {
    set high [expr {$code > 0 ? $base + $code : $base}]
    set low [expr {$code > 0 ? $base : $base - $code}]
    expr {$chop ? [list $low $high 1] : [list $high $low 0]}
}

proc uneven_times {stop} {
    set times {}
    set time 0.0
    set step 0
    while {$time < $stop} {
        lappend times $time
        set time [expr {$time + 4e-9 * (1.0 + 0.6 * sin(0.7 * $step))}]
        incr step
    }
    lappend times $stop
    return $times
}

proc supply_current {time} {
    expr {-(100e-6 + 20e-6 * $time / 1e-6)}
}

proc write_wave_table {name stop {cco_n_frequency 0.0} {columns {time i_vdd cco_p cco_n}}} {
    set lines [list [join $columns " "]]
    foreach time [uneven_times $stop] {
        set cco_p [expr {0.6 + 0.5 * sin(2 * acos(-1) * 20e6 * $time)}]
        set cco_n [expr {0.6 + 0.5 * sin(2 * acos(-1) * $cco_n_frequency * $time) - ($cco_n_frequency == 0 ? 0.5 : 0)}]
        lappend lines [format "%.12e %.12e %.6f %.6f" $time [supply_current $time] $cco_p $cco_n]
    }
    write_file $name "[join $lines \n]\n"
}

# codes by stretch, {first last code base} each; a later stretch overrides an earlier one
proc level_counts {stretches length} {
    set counts {}
    for {set cycle 0} {$cycle < $length} {incr cycle} {
        set chop [expr {$cycle % 2}]
        set count [list 1 1 $chop]
        foreach {first last code base} $stretches {
            if {$cycle >= $first && $cycle <= $last} {
                set count [code_counts $code $chop $base]
            }
        }
        lappend counts $count
    }
    return $counts
}

# CCO phase difference at each cycle's clock edge when the loop's level is known: every cycle
# gains a1 times the level less the code, so a phase level reads the level exactly
proc known_phases {counts level {a1 0.09}} {
    set phases {0.0}
    foreach code [measure::codes $counts] {
        lappend phases [expr {[lindex $phases end] + $a1 * ($level - $code)}]
    }
    return $phases
}

proc known_run {stretches length level} {
    set counts [level_counts $stretches $length]
    dict create counts $counts phases [known_phases $counts $level]
}

# A nominal point with known levels: +0.8 FS reads 3 in the start-up run (cycles 81 to 96), zero 1
# and -0.8 FS -2 in their level runs (cycles 8 to 23 of their own), and the start-up window
# (48 to 80) 2. End runs are counts of 8 or more (code 2 on base 6, 1 on base 8, -2 on base 7),
# which keep the window codes; the settling cycles hold other codes.
proc reference_runs {{zero_run 4} {negative_run 6} {startup_run 0}} {
    dict create \
        startup [known_run [list 0 47 -5 2 48 80 2 2 81 96 3 2 55 [expr {54 + $startup_run}] 2 6] 97 3] \
        zero [known_run [list 0 7 5 2 8 23 1 2 18 [expr {17 + $zero_run}] 1 8] 24 1] \
        negative [known_run [list 0 7 4 2 8 23 -2 2 18 [expr {17 + $negative_run}] -2 7] 24 -2]
}

proc seeded_runs {} {
    dict create \
        positive [known_run {0 38 -5 2 39 47 3 2} 48 3] \
        zero [known_run {0 7 5 2 8 23 1 2} 24 1] \
        negative [known_run {0 7 4 2 8 23 -2 2} 24 -2]
}

# crossings of a ring pair whose phase difference is known at each clock edge: both rings run
# near 20 MHz with the difference split between them, and stage places may be uneven
proc ring_crossings {phases period {spread 0.0}} {
    set edges {}
    set index 0
    foreach phase $phases {
        if {$phase ne ""} {
            lappend edges [expr {($index + 0.5) * $period}] $phase
        }
        incr index
    }
    set first_time [expr {[lindex $edges 0] - 0.4 * $period}]
    set last_time [expr {[lindex $edges end-1] + 0.4 * $period}]
    set breaks [concat [list $first_time [lindex $edges 1]] $edges [list $last_time [lindex $edges end]]]
    set crossings {}
    foreach ring {p n} sign {0.5 -0.5} {
        set places {}
        for {set class 0} {$class < 18} {incr class} {
            lappend places [expr {($class + $spread * sin(1.7 * $class + $sign)) / 18.0}]
        }
        set stages [lrepeat 9 {}]
        for {set row 0} {$row < [llength $breaks] / 2 - 1} {incr row} {
            lassign [lrange $breaks [expr {2 * $row}] [expr {2 * $row + 3}]] left_time left_difference right_time right_difference
            set left [expr {20e6 * $left_time + $sign * $left_difference + 3.0}]
            set right [expr {20e6 * $right_time + $sign * $right_difference + 3.0}]
            for {set cycle [expr {int(floor($left)) - 1}]} {$cycle <= int(floor($right)) + 1} {incr cycle} {
                for {set class 0} {$class < 18} {incr class} {
                    set target [expr {$cycle + [lindex $places $class]}]
                    if {$target > $left && $target <= $right} {
                        set at [expr {$left_time + ($target - $left) / ($right - $left) * ($right_time - $left_time)}]
                        lset stages [expr {$class % 9}] end+1 [list $at [expr {$class < 9}]]
                    }
                }
            }
        }
        set stage 0
        foreach list $stages {
            foreach event [lsort -real -index 0 $list] {
                lappend crossings [format "%s %d %.12e %d" $ring $stage {*}$event]
            }
            incr stage
        }
    }
    join $crossings \n
}

# tables

test measure-table-columns {named columns come back as numbers} -setup {
    set path [write_file table_columns.txt "time v(a0) v(b0)\n1e-9 1.19 0.01\n2e-9 0.01 1.19\n"]
} -body {
    set table [measure::read_table $path {v(b0) time}]
    concat [dict get $table time] [dict get $table v(b0)]
} -match close -result {1e-9 2e-9 0.01 1.19}

test measure-table-missing-file {a missing file fails} -body {
    measure::read_table [file join $cases no_such_table.txt] {time}
} -returnCodes error -match glob -result {*cannot read*}

test measure-table-missing-column {a missing column fails} -setup {
    set path [write_file table_missing_column.txt "time a0 a1\n1e-9 1 0\n"]
} -body {
    measure::read_table $path {time a2}
} -returnCodes error -match glob -result {*no column "a2"*}

test measure-table-garbled-field {a field that is not a number fails} -setup {
    set path [write_file table_garbled.txt "time a0\n1e-9 1.19\n2e-9 1.1x9\n"]
} -body {
    measure::read_table $path {time a0}
} -returnCodes error -match glob -result {*line 3*not a number*}

test measure-table-unused-garbled-field {a garbled field in an unused column still fails} -setup {
    set path [write_file table_garbled_unused.txt "time a0 a1\n1e-9 1.19 ?\n"]
} -body {
    measure::read_table $path {time a0}
} -returnCodes error -match glob -result {*not a number*}

test measure-table-nan {a NaN field fails} -setup {
    set path [write_file table_nan.txt "time i_vdd\n1e-9 nan\n"]
} -body {
    measure::read_table $path {time i_vdd}
} -returnCodes error -match glob -result {*not a number*}

test measure-table-short-row {a short row fails} -setup {
    set path [write_file table_short_row.txt "time a0 a1\n1e-9 1.19 0.01\n2e-9 1.19\n"]
} -body {
    measure::read_table $path {time a0}
} -returnCodes error -match glob -result {*line 3 has 2 fields*3*}

test measure-table-header-only {a table without rows fails} -setup {
    set path [write_file table_header_only.txt "time a0\n"]
} -body {
    measure::read_table $path {time a0}
} -returnCodes error -match glob -result {*no data rows*}

# codes

test measure-counts-threshold {a bit is 1 only above the threshold, not at it} -setup {
    set path [write_file counts_threshold.txt [join {
        "time a0 a1 a2 b0 b1 b2 chop"
        "1e-9 0.61 0.59 0.61 0.59 0.59 0.61 0.59"
        "2e-9 0.59 0.61 0.59 0.61 0.61 0.61 0.61"
        "3e-9 0.6 0.61 0.6 0.6 0.6 0.61 0.6"
    } \n]]
} -body {
    set table [measure::read_table $path {time a0 a1 a2 b0 b1 b2 chop}]
    measure::cycle_counts $table {a0 a1 a2} {b0 b1 b2} chop 0.6
} -result {{2 1 0} {1 3 1} {1 1 0}}

test measure-codes-chop {chop high makes the a half the DM half} -body {
    measure::codes {{7 2 0} {7 2 1} {2 7 1} {2 7 0} {9 9 1} {0 9 0}}
} -result {5 -5 5 -5 0 -9}

# sinc3 weights

test measure-sinc3-36 {N = 36 weights} -body {
    set weights [measure::sinc3_weights 36]
    set nonzero [llength [lsearch -all -not -exact $weights 0.0]]
    list [llength $weights] $nonzero [tcl::mathop::+ {*}$weights] \
        [lindex $weights 0] [lindex $weights 1] [lindex $weights 2] [lindex $weights 3] \
        [lindex $weights 17] [lindex $weights 18] [lindex $weights 34] [lindex $weights 35]
} -match close -result [list 36 34 1.0 0.0 [expr {1/1728.}] [expr {3/1728.}] [expr {6/1728.}] \
    [expr {108/1728.}] [expr {108/1728.}] [expr {1/1728.}] 0.0]

test measure-sinc3-32 {N = 32 weights with the spare cycle last} -body {
    set weights [measure::sinc3_weights 32]
    set nonzero [llength [lsearch -all -not -exact $weights 0.0]]
    list [llength $weights] $nonzero [tcl::mathop::+ {*}$weights] \
        [lindex $weights 0] [lindex $weights 1] [lindex $weights 15] [lindex $weights 30] [lindex $weights 31]
} -match close -result [list 32 31 1.0 [expr {1/1331.}] [expr {3/1331.}] [expr {91/1331.}] [expr {1/1331.}] 0.0]

test measure-sinc3-boxcars {weights equal three boxcars convolved, for N = 3 to 40} -body {
    set wrong {}
    for {set length 3} {$length <= 40} {incr length} {
        set boxcar [expr {round($length / 3.0)}]
        set shape [lrepeat $boxcar 1.0]
        set result $shape
        foreach pass {1 2} {
            set next [lrepeat [expr {[llength $result] + $boxcar - 1}] 0.0]
            for {set i 0} {$i < [llength $result]} {incr i} {
                for {set j 0} {$j < $boxcar} {incr j} {
                    lset next [expr {$i + $j}] [expr {[lindex $next [expr {$i + $j}]] + [lindex $result $i]}]
                }
            }
            set result $next
        }
        set lead [expr {($length - [llength $result]) / 2}]
        set expected [concat [lrepeat $lead 0.0] \
            [lmap value $result {expr {$value / $boxcar ** 3}}] \
            [lrepeat [expr {$length - $lead - [llength $result]}] 0.0]]
        if {![close_match $expected [measure::sinc3_weights $length]]} {
            lappend wrong $length
        }
    }
    set wrong
} -result {}

test measure-sinc3-short {a window below 3 cycles fails} -body {
    measure::sinc3_weights 2
} -returnCodes error -match glob -result {*below 3*}

# window means

test measure-window-impulse {an impulse two cycles into the window} -body {
    set codes [lrepeat 60 0]
    lset codes 12 1
    set mean [measure::window_mean $codes 10 36]
    list [dict get $mean sinc3] [dict get $mean plain]
} -match close -result [list [expr {3/1728.}] [expr {1/36.}]]

test measure-window-edges {the first and last cycles of a 36-cycle window carry no weight} -body {
    set codes [lrepeat 60 0]
    lset codes 10 5
    lset codes 45 -5
    set mean [measure::window_mean $codes 10 36]
    list [dict get $mean sinc3] [dict get $mean plain]
} -match close -result {0.0 0.0}

test measure-window-32-edges {the 32-cycle window weighs its first cycle, not its last} -body {
    set codes [lrepeat 100 0]
    lset codes 48 1
    lset codes 79 -1000
    dict get [measure::window_mean $codes 48 32] sinc3
} -match close -result [expr {1/1331.}]

test measure-window-outside-end {a window past the data fails} -body {
    measure::window_mean [lrepeat 100 1] 80 36
} -returnCodes error -match glob -result {*outside*}

test measure-window-outside-start {a window before the data fails} -body {
    measure::window_mean [lrepeat 100 1] -1 36
} -returnCodes error -match glob -result {*outside*}

test measure-window-garbled-code {a code that is not a number fails} -body {
    measure::window_mean [concat [lrepeat 20 1] x [lrepeat 20 1]] 0 36
} -returnCodes error -match glob -result {*not a number*}

# end-of-range runs

proc run_counts {length runs} {
    set counts [lrepeat $length {4 4 0}]
    foreach {first last cycle_counts} $runs {
        for {set cycle $first} {$cycle <= $last} {incr cycle} {
            lset counts $cycle $cycle_counts
        }
    }
    return $counts
}

test measure-end-run-longer-first {the longer run first} -body {
    measure::end_run_cycles [run_counts 208 {60 64 {9 2 0} 100 102 {3 9 1}}] 48 9
} -result 5

test measure-end-run-longer-last {the longer run last} -body {
    measure::end_run_cycles [run_counts 208 {60 62 {9 2 0} 100 104 {3 9 1}}] 48 9
} -result 5

test measure-end-run-both-halves {both halves at the end count count once per cycle} -body {
    measure::end_run_cycles [run_counts 208 {70 73 {9 9 0} 150 152 {9 0 1}}] 48 9
} -result 4

test measure-end-run-either-half {a run continues while the halves take turns at the end count} -body {
    measure::end_run_cycles [run_counts 208 {90 91 {7 0 0} 92 93 {0 7 1} 94 94 {7 7 0}}] 48 7
} -result 5

test measure-end-run-from-48 {cycles before 48 are not counted} -body {
    measure::end_run_cycles [run_counts 208 {0 52 {9 0 0} 120 123 {0 9 0}}] 48 9
} -result 5

test measure-end-run-at-end {a run that reaches the last cycle counts} -body {
    measure::end_run_cycles [run_counts 208 {60 61 {9 0 0} 201 207 {0 9 0}}] 48 9
} -result 7

test measure-end-run-end-count {the end count is a parameter} -body {
    measure::end_run_cycles [run_counts 208 {60 62 {8 0 0} 100 101 {9 0 0}}] 48 8
} -result 3

test measure-end-run-held-at-fh {an SRO held at fH counts 7 or 8 by turns, and the whole run counts} -body {
    set held {}
    for {set cycle 48} {$cycle < 129} {incr cycle} {
        lappend held $cycle $cycle [list [expr {$cycle % 3 == 0 ? 8 : 7}] 1 [expr {$cycle / 16 % 2}]]
    }
    measure::end_run_cycles [run_counts 129 $held] 48 7
} -result 81

test measure-end-run-below {a count below the end count breaks the run} -body {
    set held {}
    for {set cycle 48} {$cycle < 129} {incr cycle} {
        lappend held $cycle $cycle [list [expr {$cycle == 90 ? 6 : 7}] 1 0]
    }
    measure::end_run_cycles [run_counts 129 $held] 48 7
} -result 42

test measure-end-run-no-count {an end count outside 1 to 9 fails} -body {
    measure::end_run_cycles [run_counts 60 {}] 48 0
} -returnCodes error -match glob -result {*outside 1 to 9*}

test measure-end-run-short-table {too few cycles for the start fails} -body {
    measure::end_run_cycles [run_counts 40 {}] 48 9
} -returnCodes error -match glob -result {*outside*}


# cycle spans

test measure-cycle-span {a span runs from the first cycle's start to the last cycle's end} -body {
    set times {}
    for {set cycle 0} {$cycle < 64} {incr cycle} {
        lappend times [cycle_time $cycle]
    }
    measure::cycle_span $times 16 47
} -match close -result [list [expr {$enable_time + 16 * $period}] [expr {$enable_time + 48 * $period}]]

# crossings and rings

# pulses every 50 ns, sampled every 5 ns, so each edge falls between two samples
proc pulse_wave {start pulses high_at_start} {
    set times {}
    set values {}
    for {set step 0} {$step <= 200} {incr step} {
        set time [expr {$step * 5e-9}]
        set value 0.0
        if {$high_at_start && $time <= $start + 20e-9} {
            set value 1.2
        }
        for {set pulse 0} {$pulse < $pulses} {incr pulse} {
            set rise [expr {$start + 102e-9 + $pulse * 50e-9}]
            if {$time > $rise && $time < $rise + 10e-9} {
                set value 1.2
            }
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

test measure-crossings-rising {ten rising edges in the span and the tenth fall after it} -body {
    lassign [pulse_wave 0.0 10 0] times values
    list [measure::rising_crossings $times $values 0.6 50e-9 553e-9] \
        [measure::cco_running $times $values 0.6 50e-9 553e-9]
} -result {10 1}

test measure-crossings-falling {nine rising edges and ten falling edges in the span} -body {
    lassign [pulse_wave 0.0 9 1] times values
    list [measure::rising_crossings $times $values 0.6 10e-9 600e-9] \
        [measure::cco_running $times $values 0.6 10e-9 600e-9]
} -result {9 0}

test measure-crossings-outside {a span outside the waveform fails} -body {
    lassign [pulse_wave 0.0 10 0] times values
    measure::rising_crossings $times $values 0.6 500e-9 2e-6
} -returnCodes error -match glob -result {*outside*}

proc sro_counts {half sum {chop 0}} {
    set counts [lrepeat 64 {0 0 0}]
    set position [expr {$half eq "a" ? 0 : 1}]
    for {set cycle 16} {$cycle < 48 && $sum > 0} {incr cycle} {
        set count [expr {min($sum, 3)}]
        set cycle_counts [list 0 0 $chop]
        lset cycle_counts $position $count
        lset counts $cycle $cycle_counts
        incr sum -$count
    }
    set edge [list 0 0 $chop]
    lset edge $position 9
    lset counts 15 $edge
    lset counts 48 $edge
    return $counts
}

test measure-sro-threshold {an SRO runs from a count sum of 18 over cycles 16 to 47} -body {
    list [measure::sro_running [sro_counts a 18] dp 16 47] \
        [measure::sro_running [sro_counts a 17] dp 16 47] \
        [measure::sro_running [sro_counts b 18] dm 16 47] \
        [measure::sro_running [sro_counts b 17] dm 16 47] \
        [measure::sro_running [sro_counts a 18] dm 16 47]
} -result {1 0 1 0 0}

test measure-sro-chop {with chop high the a half carries the DM word} -body {
    list [measure::sro_running [sro_counts a 18 1] dp 16 47] \
        [measure::sro_running [sro_counts a 18 1] dm 16 47]
} -result {0 1}

test measure-sro-word {an unknown word fails} -body {
    measure::sro_running [sro_counts a 18] a 16 47
} -returnCodes error -match glob -result {measure: word must be*}

test measure-rings {two CCOs and one SRO} -body {
    lassign [pulse_wave 0.0 10 0] times values
    set counts [sro_counts b 20]
    set wave [dict create time $times cco_p $values cco_n [lrepeat [llength $times] 0.0]]
    set first [measure::rings_running $wave $counts 16 47 50e-9 553e-9 0.6]
    dict set wave cco_n $values
    list $first [measure::rings_running $wave $counts 16 47 50e-9 553e-9 0.6]
} -result {2 3}

# power

test measure-power-constant {100 uA delivered at 1.2 V} -body {
    measure::power_uw {0 1e-9 3e-9 7e-9} {-100e-6 -100e-6 -100e-6 -100e-6} 1.2 0 7e-9
} -match close -result 120.0

test measure-power-ramp {a ramp on an uneven grid, span between samples} -body {
    set times [uneven_times 2e-6]
    set currents [lmap time $times {supply_current $time}]
    measure::power_uw $times $currents 1.2 0.3137e-6 1.4021e-6
} -match close -result [expr {-1.2e6 * [supply_current [expr {(0.3137e-6 + 1.4021e-6) / 2}]]}]

test measure-power-sign {current into the supply gives negative power} -body {
    measure::power_uw {0 1e-9 3e-9} {50e-6 50e-6 50e-6} 1.2 0 3e-9
} -match close -result -60.0

test measure-power-outside {a span outside the waveform fails} -body {
    measure::power_uw {0 1e-9 3e-9} {-1e-6 -1e-6 -1e-6} 1.2 0 4e-9
} -returnCodes error -match glob -result {*outside*}

# ring phase

test measure-crossings {crossings of a differential sine, with their directions} -body {
    set times {}
    set plus {}
    set minus {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 0.25e-9}]
        lappend times $time
        lappend plus [expr {0.3 + 0.2 * sin(2 * acos(-1) * 20e6 * $time + 0.4)}]
        lappend minus [expr {0.3 - 0.2 * sin(2 * acos(-1) * 20e6 * $time + 0.4)}]
    }
    set events [measure::crossings $times $plus $minus]
    set ring_period 50e-9
    list [llength $events] [expr {abs([lindex $events 0] - ($ring_period / 2 - 0.4 / (2 * acos(-1)) * $ring_period)) < 2e-12}] \
        [lindex $events 1] [lindex $events 3]
} -result {8 1 0 1}

test measure-crossings-length {columns of unequal length fail} -body {
    measure::crossings {0 1 2} {0 1} {1 0 1}
} -returnCodes error -match glob -result {*differ in length*}

proc even_ring {frequency start stop {spread 0.0}} {
    set stages [lrepeat 9 {}]
    for {set cycle 0} {$cycle < int($frequency * $stop) + 1} {incr cycle} {
        for {set class 0} {$class < 18} {incr class} {
            set time [expr {($cycle + ($class + $spread * cos(2.1 * $class)) / 18.0) / $frequency + $start}]
            if {$time < $stop} {
                set stage [expr {$class % 9}]
                lset stages $stage [concat [lindex $stages $stage] [list $time [expr {$class < 9}]]]
            }
        }
    }
    return $stages
}

test measure-ring-phase {phase of an even ring at a steady frequency} -body {
    measure::ring_phase [even_ring 20e6 1e-9 400e-9] {50e-9 100.3e-9 377e-9}
} -match close -result [list [expr {20e6 * 49e-9}] [expr {20e6 * 99.3e-9}] [expr {20e6 * 376e-9}]]

test measure-ring-phase-uneven {uneven stages read the same phase steps} -body {
    set phases [measure::ring_phase [even_ring 20e6 1e-9 400e-9 0.2] {50e-9 100e-9 350e-9}]
    list [expr {[lindex $phases 1] - [lindex $phases 0]}] [expr {[lindex $phases 2] - [lindex $phases 0]}]
} -match close -result {1.0 6.0}

test measure-edge-phases {phase difference steps at the clock edges from the fit's first cycle} -body {
    set crossings [dict create p [even_ring 20e6 1e-9 400e-9] n [even_ring 19e6 1e-9 400e-9]]
    set phases [measure::edge_phases $crossings 5 62.5e-9 2]
    list [expr {[lindex $phases 0] eq "" && [lindex $phases 1] eq ""}] [llength $phases] \
        [expr {[lindex $phases 3] - [lindex $phases 2]}] [expr {[lindex $phases 5] - [lindex $phases 2]}]
} -match close -result {1 6 0.0625 0.1875}

test measure-edge-phases-glitch {a power-up glitch more than a cycle before the first edge is left out} -body {
    set clean [dict create p [even_ring 20e6 1e-9 400e-9] n [even_ring 19e6 1e-9 400e-9]]
    set stages [dict get $clean p]
    set stage [lindex $stages 0]
    # a crossing in the same direction as the stage's first, so the record no longer alternates
    set stage [linsert $stage 0 0.5e-9 [lindex $stage 1]]
    set glitched [dict replace $clean p [lreplace $stages 0 0 $stage]]
    list [catch {measure::ring_phase [dict get $glitched p] {156.25e-9}}] \
        [expr {[measure::edge_phases $glitched 5 62.5e-9 2] eq [measure::edge_phases $clean 5 62.5e-9 2]}]
} -result {1 1}

test measure-ring-phase-one-stage {a ring record with one stage fails} -body {
    measure::ring_phase [lrange [even_ring 20e6 1e-9 400e-9] 0 0] {50e-9}
} -returnCodes error -match glob -result {*at least two stages*}

test measure-ring-phase-missing {a stage without crossings fails} -body {
    measure::ring_phase [lreplace [even_ring 20e6 1e-9 400e-9] 4 4 {}] {50e-9}
} -returnCodes error -match glob -result {*stage 4 has 0 crossings*}

test measure-ring-phase-order {crossing times that go back fail} -body {
    set stages [even_ring 20e6 1e-9 400e-9]
    set stage [lindex $stages 2]
    lset stage 4 [expr {[lindex $stage 2] - 1e-10}]
    measure::ring_phase [lreplace $stages 2 2 $stage] {50e-9}
} -returnCodes error -match glob -result {*stage 2 crossing times do not increase*}

test measure-ring-phase-alternate {two rising crossings in a row fail} -body {
    set stages [even_ring 20e6 1e-9 400e-9]
    set stage [lindex $stages 3]
    lset stage 3 1
    measure::ring_phase [lreplace $stages 3 3 $stage] {50e-9}
} -returnCodes error -match glob -result {*do not alternate*}

test measure-ring-phase-garbled {a crossing time that is not a number fails} -body {
    set stages [even_ring 20e6 1e-9 400e-9]
    set stage [lindex $stages 1]
    lset stage 6 1.2e-8x
    measure::ring_phase [lreplace $stages 1 1 $stage] {50e-9}
} -returnCodes error -match glob -result {*not a number*}

test measure-ring-phase-outside {a query after the last crossing fails} -body {
    measure::ring_phase [even_ring 20e6 1e-9 400e-9] {50e-9 420e-9}
} -returnCodes error -match glob -result {*outside the crossings*}

# phase level, on records of the phase-domain model with a known level; the bound is 0.33% of a
# 2.75-code full scale

source [file join $here phase_model.tcl]

proc model_reading {record first length fit_from} {
    set edges {}
    foreach {time difference} [dict get $record edges] {
        lappend edges $time
    }
    set phase_p [measure::ring_phase [phase_model::stages $record p] $edges]
    set phase_n [measure::ring_phase [phase_model::stages $record n] $edges]
    set phases [lmap p $phase_p n $phase_n {expr {$p - $n}}]
    measure::phase_level [dict get $record codes] $phases $first $length $fit_from
}

# level runs after a step from a settled level, read as the bench reads them (measure::run_windows): after
# 8 cycles of settling, over the level window, fitted from cycle 2
proc model_errors {a1 spread delay cases} {
    lassign [dict get [measure::run_windows] level] start length
    set errors {}
    set plain {}
    foreach {before after start_p start_n} $cases {
        set record [phase_model::run 54 [list 0 $before 30 $after] a1 $a1 spread $spread delay $delay \
            start_p $start_p start_n $start_n]
        set codes [lrange [dict get $record codes] 30 end]
        set edges [lrange [dict get $record edges] 60 end]
        dict set record codes $codes
        dict set record edges $edges
        set reading [model_reading $record $start $length [dict get [measure::run_windows] fit_level]]
        lappend errors [expr {100.0 * ([dict get $reading level] - $after) / 2.75}]
        lappend plain [expr {100.0 * ([dict get $reading plain] - $after) / 2.75}]
    }
    list $errors $plain
}

set model_cases {
    0 2.2 0.31 0.07   2.2 0 0.8 0.1   0 -2.2 0.5 0.45   -2.2 0 0.31 0.07
    1.3 -1.7 0.8 0.1   -1.7 2.05 0.5 0.45   0.4 0.41 0.31 0.07   -0.3 -0.29 0.8 0.1
}

proc worst {values} {
    tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]
}

# prints the largest errors of a case set, so that the run shows the figures and not only the bound
proc report_errors {name errors plain} {
    puts [format "phase level, %s: largest error %.4f%% FS, plain %d-cycle mean %.3f%% FS" \
        $name [worst $errors] [lindex [dict get [measure::run_windows] level] 1] [worst $plain]]
}

test measure-phase-level-known {levels read within 0.33% FS, with a correction that matters} -body {
    lassign [model_errors 0.09 0.1 0.04 $model_cases] errors plain
    report_errors known $errors $plain
    list [expr {[worst $errors] <= 0.33}] [expr {[worst $plain] > 1.0}]
} -result {1 1}

test measure-phase-level-a1-high {a1 10% above its nominal 0.09} -body {
    lassign [model_errors 0.099 0.1 0.04 $model_cases] errors plain
    report_errors a1-high $errors $plain
    expr {[worst $errors] <= 0.33}
} -result 1

test measure-phase-level-a1-low {a1 10% below its nominal 0.09, with a longer DAC delay} -body {
    lassign [model_errors 0.081 0.1 0.12 $model_cases] errors plain
    report_errors a1-low $errors $plain
    expr {[worst $errors] <= 0.33}
} -result 1

test measure-phase-level-uneven {stages placed 30% of a tap interval off even} -body {
    lassign [model_errors 0.09 0.3 0.04 $model_cases] errors plain
    report_errors uneven $errors $plain
    expr {[worst $errors] <= 0.33}
} -result 1

test measure-phase-level-exact {with the phase at each edge, the level is exact} -body {
    set record [phase_model::run 54 {0 -1.1 30 1.7} a1 0.1]
    set phases {}
    foreach {time difference} [lrange [dict get $record edges] 60 end] {
        lappend phases $difference
    }
    set reading [measure::phase_level [lrange [dict get $record codes] 30 end] $phases 8 16 2]
    list [dict get $reading level] [dict get $reading a1] [dict get $reading delay]
} -match close -result {1.7 0.1 0.04}

test measure-phase-level-flat {a code that never moves and a window without phase gain read plain} -body {
    dict get [measure::phase_level [lrepeat 24 0] [lrepeat 25 0.2] 8 16 2] level
} -match close -result 0.0

test measure-phase-level-flat-gain {a code that never moves with phase gained fails} -body {
    set phases {}
    for {set cycle 0} {$cycle <= 24} {incr cycle} {
        lappend phases [expr {0.01 * $cycle}]
    }
    measure::phase_level [lrepeat 24 0] $phases 8 16 2
} -returnCodes error -match glob -result {*a1 cannot be fitted*}

test measure-phase-level-sign {phase that falls as the code rises fails} -body {
    set counts [level_counts {0 7 4 2 8 23 1 2 12 12 3 2} 24]
    set phases [known_phases $counts 1]
    measure::phase_level [measure::codes $counts] [lmap phase $phases {expr {-$phase}}] 8 16 2
} -returnCodes error -match glob -result {*fitted a1*outside*}

test measure-phase-level-missing-phase {a window without a phase at its end fails} -body {
    set counts [level_counts {0 7 4 2 8 23 1 2} 24]
    measure::phase_level [measure::codes $counts] [lrange [known_phases $counts 1] 0 end-1] 8 16 2
} -returnCodes error -match glob -result {*phases for a window*}

test measure-phase-level-garbled-phase {a phase that is not a number fails} -body {
    set counts [level_counts {0 7 4 2 8 23 1 2} 24]
    measure::phase_level [measure::codes $counts] [lreplace [known_phases $counts 1] 12 12 nan] 8 16 2
} -returnCodes error -match glob -result {*phase at cycle 12 is not a number*}

test measure-phase-level-fit-start {a fit that starts after the window fails} -body {
    set counts [level_counts {0 7 4 2 8 23 1 2} 24]
    measure::phase_level [measure::codes $counts] [known_phases $counts 1] 8 16 9
} -returnCodes error -match glob -result {*fit starts at cycle 9*}

test measure-read-crossings {a crossing table gives each ring's stages} -setup {
    set path [write_file crossings_small.txt "p 0 1e-9 1\nn 2 2e-9 0\np 0 3e-9 0\n"]
} -body {
    set rings [measure::read_crossings $path 3]
    list [lindex [dict get $rings p] 0] [lindex [dict get $rings n] 2] [lindex [dict get $rings n] 0]
} -match glob -result {{1e-*9 1 3e-*9 0} {2e-*9 0} {}}

test measure-read-crossings-garbled {a garbled crossing line fails} -setup {
    set path [write_file crossings_garbled.txt "p 0 1e-9 1\np 0 3e-9x 0\n"]
} -body {
    measure::read_crossings $path 9
} -returnCodes error -match glob -result {*line 2*not a number*}

test measure-read-crossings-ring {a crossing of an unknown ring fails} -setup {
    set path [write_file crossings_ring.txt "q 0 1e-9 1\n"]
} -body {
    measure::read_crossings $path 9
} -returnCodes error -match glob -result {*ring "q"*}

test measure-read-crossings-stage {a stage outside the ring fails} -setup {
    set path [write_file crossings_stage.txt "p 9 1e-9 1\n"]
} -body {
    measure::read_crossings $path 9
} -returnCodes error -match glob -result {*stage "9" outside 0 to 8*}

test measure-read-crossings-missing {a missing crossing table fails} -body {
    measure::read_crossings [file join $cases no_such_crossings.txt] 9
} -returnCodes error -match glob -result {*cannot read crossing table*}


# level figures

set reference_figures [list \
    [expr {5 / 1.6}] 32.0 -16.0 [expr {100 * (5 / 1.6 / 2.75 - 1)}] [expr {5 / 2.75}] -32.0 \
    3.0 1.0 -2.0 2.0]

proc figure_list {figures} {
    lmap name {fs offset_pct bow_pct gain_error_pct span_fs startup_error_pct
               code_positive code_zero code_negative code_startup} {
        dict get $figures $name
    }
}

test measure-run-figures {the figures of known window codes} -body {
    figure_list [measure::run_figures [reference_runs] [measure::run_windows] -end_count 8]
} -match close -result $reference_figures

test measure-run-figures-plain {plain means beside the phase levels} -body {
    set runs [reference_runs]
    set counts [dict get $runs zero counts]
    lset counts 12 [code_counts 5 0]
    dict set runs zero [dict create counts $counts phases [known_phases $counts 1]]
    set figures [measure::run_figures $runs [measure::run_windows] -end_count 8]
    list [dict get $figures code_zero] [dict get $figures plain_zero]
} -match close -result {1.0 1.5}

test measure-run-figures-nominal {the nominal full-scale code is a parameter} -body {
    set figures [measure::run_figures [reference_runs] [measure::run_windows] -nominal 2.5 -end_count 8]
    list [dict get $figures gain_error_pct] [dict get $figures span_fs]
} -match close -result {25.0 2.0}

test measure-run-figures-end-run-later {the longest end run is picked, in the later run} -body {
    dict get [measure::run_figures [reference_runs 4 6] [measure::run_windows] -end_count 8] end_run_cycles
} -result 6

test measure-run-figures-end-run-earlier {the longest end run is picked, in the earlier run} -body {
    dict get [measure::run_figures [reference_runs 5 3] [measure::run_windows] -end_count 8] end_run_cycles
} -result 5

test measure-run-figures-end-run-startup {the longest end run is picked in the start-up run too} -body {
    dict get [measure::run_figures [reference_runs 4 6 12] [measure::run_windows] -end_count 8] end_run_cycles
} -result 12

test measure-run-figures-end-count {the end count comes from fH: at 9 a count of 8 is not counted} -body {
    dict get [measure::run_figures [reference_runs 4 6 12] [measure::run_windows] -end_count 9] end_run_cycles
} -result 6

test measure-run-figures-no-end-count {a point without an end count fails} -body {
    measure::run_figures [reference_runs] [measure::run_windows]
} -returnCodes error -match glob -result {*end count is not an integer*}

test measure-run-figures-zero-span {equal codes at +0.8 and -0.8 fail} -body {
    set runs [seeded_runs]
    dict set runs negative [known_run {0 7 4 2 8 23 3 2} 24 3]
    measure::run_figures $runs [measure::run_windows] -end_count 8 -startup 0
} -returnCodes error -match glob -result {*full-scale code is zero*}

test measure-run-figures-short {a run too short for the level window fails} -body {
    set runs [reference_runs]
    dict set runs zero counts [lrange [dict get $runs zero counts] 0 13]
    measure::run_figures $runs [measure::run_windows] -end_count 8
} -returnCodes error -match glob -result {*outside the 14 cycles*}

test measure-run-figures-missing-startup {a missing start-up run fails} -body {
    measure::run_figures [dict remove [reference_runs] startup] [measure::run_windows] -end_count 8
} -returnCodes error -match glob -result {*no startup run*}

test measure-run-figures-missing-run {a missing level run fails} -body {
    measure::run_figures [dict remove [reference_runs] negative] [measure::run_windows] -end_count 8
} -returnCodes error -match glob -result {*no negative run*}

test measure-run-figures-missing-phases {a run without phases fails} -body {
    set runs [reference_runs]
    dict unset runs zero phases
    measure::run_figures $runs [measure::run_windows] -end_count 8
} -returnCodes error -match glob -result {*zero run has no phases*}

test measure-run-figures-option {an unknown option fails} -body {
    measure::run_figures [reference_runs] [measure::run_windows] -nominl 2.5
} -returnCodes error -match glob -result {*unknown option -nominl*}

test measure-run-figures-end-run-seeded-positive {a seeded +0.8 FS run ends at cycle 48 and counts no end run} -body {
    set runs [seeded_runs]
    set counts [dict get $runs positive counts]
    foreach cycle {40 41 42 43 44 45 46 47} {
        lset counts $cycle {9 8 0}
    }
    dict set runs positive counts $counts
    dict get [measure::run_figures $runs [measure::run_windows] -end_count 8 -startup 0] end_run_cycles
} -result 0

test measure-run-figures-end-run-branch {a zero run starts at cycle 48 after en, so it counts from its own cycle 0} -body {
    set runs [reference_runs 0 0]
    set counts [dict get $runs zero counts]
    foreach cycle {0 1 2 3 4 5} {
        lset counts $cycle {9 8 0}
    }
    dict set runs zero counts $counts
    dict get [measure::run_figures $runs [measure::run_windows] -end_count 8] end_run_cycles
} -result 6

test measure-run-offset {the first runs start at en and the level runs at the branches} -body {
    set windows [measure::run_windows]
    lmap run {startup positive zero negative} {
        measure::run_offset $windows $run
    }
} -result {0 0 48 56}

test measure-run-figures-end-run-seeded-branch {a seeded zero run counts end runs from its own cycle 0} -body {
    set runs [seeded_runs]
    set counts [dict get $runs zero counts]
    foreach cycle {0 1 2} {
        lset counts $cycle {9 8 0}
    }
    dict set runs zero counts $counts
    dict get [measure::run_figures $runs [measure::run_windows] -end_count 8 -startup 0] end_run_cycles
} -result 3

test measure-run-figures-branch-garbled {a branch window without two cycles fails} -body {
    set windows [measure::run_windows]
    dict set windows branch 48
    measure::run_figures [reference_runs] $windows -end_count 8
} -returnCodes error -match glob -result {*branch window needs*}

test measure-run-cycles {the start-up run covers 89 cycles, a seeded +0.8 FS run 48 and each level run 16} -body {
    lmap run {startup positive zero} {measure::run_cycles [measure::run_windows] $run}
} -result {89 48 16}

test measure-run-figures-seeded-window-late {a seeded +0.8 FS window that ends after the zero run branches fails} -body {
    set windows [measure::run_windows]
    dict set windows seeded_level {40 8}
    measure::run_figures [seeded_runs] $windows -end_count 8 -startup 0
} -returnCodes error -match glob -result {*too late for the zero run's branch*}

test measure-run-figures-branch-early {a -0.8 FS branch before the zero run's level window fails} -body {
    set windows [measure::run_windows]
    dict set windows branch {48 12}
    measure::run_figures [reference_runs] $windows -end_count 8
} -returnCodes error -match glob -result {*before its level window*}

test measure-run-figures-seeded {a seeded point reads +0.8 FS in a level run and has no start-up error} -body {
    set figures [measure::run_figures [seeded_runs] [measure::run_windows] -startup 0 -end_count 8]
    list [dict get $figures code_positive] [dict get $figures offset_pct] [dict get $figures bow_pct] \
        [dict exists $figures startup_error_pct] [dict exists $figures code_startup]
} -match close -result {3.0 32.0 -16.0 0 0}

test measure-run-figures-seeded-extra {a start-up run given to a point without one fails} -body {
    measure::run_figures [dict merge [seeded_runs] [reference_runs]] [measure::run_windows] -startup 0 -end_count 8
} -returnCodes error -match glob -result {*start-up run was given*}

test measure-run-figures-nominal-extra {a +0.8 FS level run given to a nominal point fails} -body {
    measure::run_figures [dict merge [reference_runs] [seeded_runs]] [measure::run_windows] -end_count 8
} -returnCodes error -match glob -result {*+0.8 FS level run was given*}

test measure-run-figures-startup-flag {a start-up flag that is not a boolean fails} -body {
    measure::run_figures [reference_runs] [measure::run_windows] -startup maybe -end_count 8
} -returnCodes error -match glob -result {*must be a boolean*}

# bench files

set bench_stop [expr {97.6 * $period}]
set bench_wave [write_wave_table bench_wave.txt $bench_stop]

proc reference_records {{prefix ""} {wave ""} {runs ""} {spread 0.0}} {
    if {$wave eq ""} {
        set wave $::bench_wave
    }
    if {$runs eq ""} {
        set runs [reference_runs]
    }
    set records {}
    dict for {level run} $runs {
        set path [write_cycle_table bench_cycles_$level$prefix.txt [dict get $run counts] $prefix]
        set crossings [write_file bench_crossings_$level$prefix.txt \
            "[ring_crossings [dict get $run phases] $::period $spread]\n"]
        dict set records $level [list $path $wave $crossings]
    }
    return $records
}

# a level within 0.33% of the 2.75-code full scale, the level estimate's bound; the power is the
# supply current's mean over the zero run's level window, the current at the window's middle
set level_bound [expr {0.0033 * 2.75}]
lassign [dict get [measure::run_windows] level] level_start level_length
set power_middle [expr {($level_start + $level_length / 2.0 + 0.5) * $period}]

test measure-bench-figures {every figure from the bench tables of a nominal point, the levels within 0.33% FS with uneven stages} -setup {
    set records [reference_records v "" "" 0.2]
    set a_columns [lmap bit {0 1 2 3 4 5 6 7 8} {string cat v(a $bit )}]
    set b_columns [lmap bit {0 1 2 3 4 5 6 7 8} {string cat v(b $bit )}]
} -body {
    set figures [measure::run_bench_figures $records -a $a_columns -b $b_columns -end_count 8]
    set reading [figure_list $figures]
    set bounds [list 0.003 0.1 0.1 0.1 0.002 0.1 $level_bound $level_bound $level_bound 1e-9]
    set errors [lmap want $reference_figures got $reading bound $bounds {expr {abs($got - $want) < $bound}}]
    concat $errors [dict get $figures end_run_cycles] [dict get $figures rings_running] \
        [expr {abs([dict get $figures power_uw] + 1.2e6 * [supply_current $power_middle]) < 1e-6}]
} -result {1 1 1 1 1 1 1 1 1 1 6 3 1}

test measure-bench-rings-four {a running cco_n makes four rings} -setup {
    set records [reference_records "" [write_wave_table bench_wave_four.txt $bench_stop 9e6]]
} -body {
    dict get [measure::run_bench_figures $records -end_count 8] rings_running
} -result 4

test measure-bench-rings-startup-run {the rings are read from the start-up run} -setup {
    set records [reference_records]
    set four [write_wave_table bench_wave_four.txt $bench_stop 9e6]
    foreach run {zero negative} {
        lset records [expr {[lsearch -exact $records $run] + 1}] 1 $four
    }
} -body {
    dict get [measure::run_bench_figures $records -end_count 8] rings_running
} -result 3

test measure-bench-short-table {a cycle table too short for the windows fails} -setup {
    set records [reference_records]
    set short [write_cycle_table bench_cycles_short.txt [lrange [dict get [reference_runs] zero counts] 0 13]]
    dict set records zero [lreplace [dict get $records zero] 0 0 $short]
} -body {
    measure::run_bench_figures $records -end_count 8
} -returnCodes error -match glob -result {*outside the 14 cycles*}

test measure-bench-missing-wave-column {a waveform table without cco_n fails} -setup {
    set records [reference_records]
    set wave_path [write_wave_table bench_wave_columns.txt 20e-9 0.0 {time i_vdd cco_p cco_x}]
    dict set records startup [lreplace [dict get $records startup] 1 1 $wave_path]
} -body {
    measure::run_bench_figures $records -end_count 8
} -returnCodes error -match glob -result {*no column "cco_n"*}

test measure-bench-missing-file {a missing waveform file fails} -setup {
    set records [reference_records]
    dict set records zero [lreplace [dict get $records zero] 1 1 [file join $cases no_such_wave.txt]]
} -body {
    measure::run_bench_figures $records -end_count 8
} -returnCodes error -match glob -result {*cannot read*}

test measure-bench-missing-crossings {a missing crossing table fails} -setup {
    set records [reference_records]
    dict set records negative [lreplace [dict get $records negative] 2 2 [file join $cases no_such_crossings.txt]]
} -body {
    measure::run_bench_figures $records -end_count 8
} -returnCodes error -match glob -result {*cannot read crossing table*}

test measure-bench-ring-missing {a crossing table without the n ring fails} -setup {
    set records [reference_records]
    set text [read [open [lindex [dict get $records zero] 2]]]
    set path [write_file bench_crossings_p_only.txt [join [lsearch -all -inline -glob [split $text \n] {p *}] \n]]
    dict set records zero [lreplace [dict get $records zero] 2 2 $path]
} -body {
    measure::run_bench_figures $records -end_count 8
} -returnCodes error -match glob -result {*stage 0 has 0 crossings*}

test measure-bench-missing-startup {a missing start-up record fails} -body {
    measure::run_bench_figures [dict remove [reference_records] startup] -end_count 8
} -returnCodes error -match glob -result {*no startup record*}

test measure-bench-missing-record {a missing level record fails} -body {
    measure::run_bench_figures [dict remove [reference_records] zero] -end_count 8
} -returnCodes error -match glob -result {*no zero record*}

test measure-bench-wave-short {a waveform that ends before the power window fails} -setup {
    set records [reference_records]
    set early [write_wave_table bench_wave_early.txt 1e-6]
    dict set records zero [lreplace [dict get $records zero] 1 1 $early]
} -body {
    measure::run_bench_figures $records -end_count 8
} -returnCodes error -match glob -result {*power span*outside*}

# a seeded +0.8 FS run ends a quarter period into cycle 48, where the zero run branches, so its
# crossings stop there, before the clock edge of cycle 48
test measure-bench-seeded-run-end {a seeded +0.8 FS run read up to the edge after its window, within its crossings} -setup {
    set records [reference_records "" "" [seeded_runs]]
    set path [lindex [dict get $records positive] 2]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set end [expr {48.25 * $period}]
    set kept {}
    foreach line $lines {
        if {[lindex $line 2] <= $end} {
            lappend kept $line
        }
    }
    dict set records positive [lreplace [dict get $records positive] 2 2 \
        [write_file bench_crossings_positive_end.txt "[join $kept \n]\n"]]
} -body {
    set figures [measure::run_bench_figures $records -startup 0 -end_count 8]
    expr {abs([dict get $figures code_positive] - 3.0) < $level_bound}
} -result 1

test measure-bench-seeded {a seeded point gives no ring count} -body {
    set figures [measure::run_bench_figures [reference_records "" "" [seeded_runs]] -startup 0 -end_count 8]
    list [dict exists $figures rings_running] [expr {abs([dict get $figures offset_pct] - 32.0) < 0.1}] \
        [expr {abs([dict get $figures power_uw] + 1.2e6 * [supply_current $power_middle]) < 1e-6}]
} -result {0 1 1}


test measure-sample-cycles {each sample takes the last point at or before its time} -body {
    set table [dict create time {0 1 2 2 3 5} level {10 11 12 13 14 15}]
    dict get [measure::sample_cycles $table time level {0.5 2 2.5 4.9 5}] level
} -result {10 13 13 14 15}

test measure-sample-cycles-edge {a sample just before an edge keeps the old level} -body {
    set table [dict create time {0 1e-9 1.1e-9 2e-9} bit {0 0 1.2 1.2}]
    dict get [measure::sample_cycles $table time bit {0.99e-9 1.1e-9}] bit
} -result {0 1.2}

test measure-sample-cycles-before {a sample before the waveform fails} -body {
    measure::sample_cycles [dict create time {1 2 3} bit {0 1 0}] time bit {0.5 2}
} -returnCodes error -match glob -result {measure: *outside*}

test measure-sample-cycles-after {a sample after the waveform fails} -body {
    measure::sample_cycles [dict create time {1 2 3} bit {0 1 0}] time bit {2 3.5}
} -returnCodes error -match glob -result {measure: *outside*}

test measure-sample-cycles-order {sample times that go back fail} -body {
    measure::sample_cycles [dict create time {1 2 3} bit {0 1 0}] time bit {2.5 2}
} -returnCodes error -match glob -result {measure: *increase*}

test measure-sample-cycles-unsorted {a waveform whose time goes back fails} -body {
    measure::sample_cycles [dict create time {1 3 2} bit {0 1 0}] time bit {2.5}
} -returnCodes error -match glob -result {measure: *increase*}

cleanupTests
