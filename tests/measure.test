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
set enable_time 100e-9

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

# the reference runs, codes known per window; stretches are {first last code base}, and a later
# stretch overrides an earlier one
proc level_counts {stretches {length 81}} {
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

# end runs are codes whose a or b count is 9 (code 1 on base 8, -2 on base 7, 2 on base 7), so
# they do not move the window means; the settling cycles before each window hold other codes. The
# level runs start at cycle 30 from en, so their window is cycles 9 to 44 of their own.
proc reference_runs {{zero_run 8} {negative_run 10} {startup_run 0}} {
    dict create \
        positive [level_counts {0 8 -7 2 9 44 3 2} 45] \
        zero [level_counts [list 0 8 5 2 9 44 1 2 20 [expr {19 + $zero_run}] 1 8] 45] \
        negative [level_counts [list 0 8 4 2 9 44 -2 2 30 [expr {29 + $negative_run}] -2 7] 45] \
        startup [level_counts [list 0 47 -7 2 48 80 2 2 55 [expr {54 + $startup_run}] 2 7]]
}

proc step_codes {values} {
    set codes {}
    foreach {first last code} $values {
        for {set cycle $first} {$cycle <= $last} {incr cycle} {
            lappend codes $code
        }
    }
    return $codes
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
    measure::end_run_cycles [run_counts 208 {60 64 {9 2 0} 100 102 {3 9 1}}]
} -result 5

test measure-end-run-longer-last {the longer run last} -body {
    measure::end_run_cycles [run_counts 208 {60 62 {9 2 0} 100 104 {3 9 1}}]
} -result 5

test measure-end-run-both-halves {both halves at 9 count once per cycle} -body {
    measure::end_run_cycles [run_counts 208 {70 73 {9 9 0} 150 152 {9 0 1}}]
} -result 4

test measure-end-run-either-half {a run continues while the halves take turns at 9} -body {
    measure::end_run_cycles [run_counts 208 {90 91 {9 0 0} 92 93 {0 9 1} 94 94 {9 9 0}}]
} -result 5

test measure-end-run-from-48 {cycles before 48 are not counted} -body {
    measure::end_run_cycles [run_counts 208 {0 52 {9 0 0} 120 123 {0 9 0}}]
} -result 5

test measure-end-run-at-end {a run that reaches the last cycle counts} -body {
    measure::end_run_cycles [run_counts 208 {60 61 {9 0 0} 201 207 {0 9 0}}]
} -result 7

test measure-end-run-end-count {the end-of-range count is a parameter} -body {
    measure::end_run_cycles [run_counts 208 {60 62 {8 0 0} 100 101 {9 0 0}}] 48 8
} -result 3

test measure-end-run-short-table {too few cycles for the start fails} -body {
    measure::end_run_cycles [run_counts 40 {}]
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
    figure_list [measure::run_figures [reference_runs] [measure::run_windows]]
} -match close -result $reference_figures

test measure-run-figures-plain {plain means beside the sinc3 means} -body {
    set runs [reference_runs]
    dict set runs positive [lreplace [dict get $runs positive] 10 10 {40 1 0}]
    set figures [measure::run_figures $runs [measure::run_windows]]
    list [dict get $figures code_positive] [dict get $figures plain_positive]
} -match close -result [list [expr {3 + 36 / 1728.}] 4.0]

test measure-run-figures-nominal {the nominal full-scale code is a parameter} -body {
    set figures [measure::run_figures [reference_runs] [measure::run_windows] -nominal 2.5]
    list [dict get $figures gain_error_pct] [dict get $figures span_fs]
} -match close -result {25.0 2.0}

test measure-run-figures-windows {the windows are arguments} -body {
    set windows {prefix 20 level {30 36} startup {20 20} end_run_from 48}
    set runs [dict create \
        positive [level_counts {0 9 4 2 10 45 6 2} 46] \
        zero [level_counts {0 45 0 2} 46] \
        negative [level_counts {0 45 -4 2} 46] \
        startup [level_counts {0 80 4 2}]]
    figure_list [measure::run_figures $runs $windows]
} -match close -result [list 6.25 0.0 16.0 [expr {100 * (6.25 / 2.75 - 1)}] [expr {10 / 2.75}] -32.0 6.0 0.0 -4.0 4.0]

test measure-run-figures-end-run-later {the longest end run is picked, in the later run} -body {
    dict get [measure::run_figures [reference_runs 8 10] [measure::run_windows]] end_run_cycles
} -result 10

test measure-run-figures-end-run-earlier {the longest end run is picked, in the earlier run} -body {
    dict get [measure::run_figures [reference_runs 11 6] [measure::run_windows]] end_run_cycles
} -result 11

test measure-run-figures-end-run-startup {the longest end run is picked in the start-up run too} -body {
    dict get [measure::run_figures [reference_runs 8 10 12] [measure::run_windows]] end_run_cycles
} -result 12

test measure-run-figures-zero-span {equal codes at +0.8 and -0.8 fail} -body {
    set runs [reference_runs]
    dict set runs negative [dict get $runs positive]
    measure::run_figures $runs [measure::run_windows]
} -returnCodes error -match glob -result {*full-scale code is zero*}

test measure-run-figures-short {a run too short for the level window fails} -body {
    set runs [reference_runs]
    dict set runs zero [lrange [dict get $runs zero] 0 39]
    measure::run_figures $runs [measure::run_windows]
} -returnCodes error -match glob -result {*zero window*outside the 40 cycles*}

test measure-run-figures-missing-startup {a missing start-up run fails} -body {
    measure::run_figures [dict remove [reference_runs] startup] [measure::run_windows]
} -returnCodes error -match glob -result {*no startup run*}

test measure-run-figures-missing-run {a missing level run fails} -body {
    measure::run_figures [dict remove [reference_runs] negative] [measure::run_windows]
} -returnCodes error -match glob -result {*no negative run*}

test measure-run-figures-option {an unknown option fails} -body {
    measure::run_figures [reference_runs] [measure::run_windows] -nominl 2.5
} -returnCodes error -match glob -result {*unknown option -nominl*}

test measure-run-figures-end-run-prefix {a level run counts end runs from cycle 48 after en, its own cycle 18} -body {
    set runs [reference_runs 0 0]
    set zero [dict get $runs zero]
    foreach cycle {14 15 16 17} {
        lset zero $cycle {9 8 0}
    }
    lset zero 18 {9 8 0}
    lset zero 19 {9 8 0}
    dict set runs zero $zero
    dict get [measure::run_figures $runs [measure::run_windows]] end_run_cycles
} -result 2

test measure-run-cycles {the start-up run covers 81 cycles and each level run 45} -body {
    list [measure::run_cycles [measure::run_windows] startup] [measure::run_cycles [measure::run_windows] zero]
} -result {81 45}

test measure-run-figures-level-before-prefix {a level window that starts inside the prefix fails} -body {
    measure::run_figures [reference_runs] {prefix 40 level {39 36} startup {48 33} end_run_from 48}
} -returnCodes error -match glob -result {*before the prefix*}

test measure-run-figures-seeded {a point without a start-up run gives the level figures alone} -body {
    set figures [measure::run_figures [dict remove [reference_runs] startup] [measure::run_windows] -startup 0]
    list [dict get $figures offset_pct] [dict get $figures bow_pct] [dict get $figures end_run_cycles] \
        [dict exists $figures startup_error_pct] [dict exists $figures code_startup]
} -match glob -result {32.0 -16.0 10 0 0}

test measure-run-figures-seeded-extra {a start-up run given to a point without one fails} -body {
    measure::run_figures [reference_runs] [measure::run_windows] -startup 0
} -returnCodes error -match glob -result {*start-up run was given*}

test measure-run-figures-startup-flag {a start-up flag that is not a boolean fails} -body {
    measure::run_figures [reference_runs] [measure::run_windows] -startup maybe
} -returnCodes error -match glob -result {*must be a boolean*}

# bench files

set bench_stop [expr {$enable_time + 83 * $period}]
set bench_wave [write_wave_table bench_wave.txt $bench_stop]

proc reference_records {{prefix ""} {wave ""}} {
    if {$wave eq ""} {
        set wave $::bench_wave
    }
    set records {}
    dict for {level counts} [reference_runs] {
        set path [write_cycle_table bench_cycles_$level$prefix.txt $counts $prefix]
        dict set records $level [list $path $wave]
    }
    return $records
}

test measure-bench-figures {every figure from the three pairs of bench tables} -setup {
    set records [reference_records v]
    set a_columns [lmap bit {0 1 2 3 4 5 6 7 8} {string cat v(a $bit )}]
    set b_columns [lmap bit {0 1 2 3 4 5 6 7 8} {string cat v(b $bit )}]
} -body {
    set figures [measure::run_bench_figures $records -a $a_columns -b $b_columns]
    concat [figure_list $figures] [dict get $figures end_run_cycles] [dict get $figures rings_running] \
        [dict get $figures power_uw]
} -match close -result [concat $reference_figures 10 3 \
    [expr {-1.2e6 * [supply_current [expr {$enable_time + 27 * $period}]]}]]

test measure-bench-rings-four {a running cco_n makes four rings} -setup {
    set records [reference_records "" [write_wave_table bench_wave_four.txt $bench_stop 9e6]]
} -body {
    dict get [measure::run_bench_figures $records] rings_running
} -result 4

test measure-bench-rings-startup-run {the rings are read from the start-up run} -setup {
    set records [reference_records]
    set four [write_wave_table bench_wave_four.txt $bench_stop 9e6]
    foreach run {positive zero negative} {
        dict set records $run [list [lindex [dict get $records $run] 0] $four]
    }
} -body {
    dict get [measure::run_bench_figures $records] rings_running
} -result 3

test measure-bench-short-table {a cycle table too short for the windows fails} -setup {
    set records [reference_records]
    set short [write_cycle_table bench_cycles_short.txt [lrange [dict get [reference_runs] zero] 0 39]]
    dict set records zero [list $short $bench_wave]
} -body {
    measure::run_bench_figures $records
} -returnCodes error -match glob -result {*outside the 40 cycles*}

test measure-bench-missing-wave-column {a waveform table without cco_n fails} -setup {
    set records [reference_records]
    set wave_path [write_wave_table bench_wave_columns.txt 20e-9 0.0 {time i_vdd cco_p cco_x}]
    dict set records startup [list [lindex [dict get $records startup] 0] $wave_path]
} -body {
    measure::run_bench_figures $records
} -returnCodes error -match glob -result {*no column "cco_n"*}

test measure-bench-missing-file {a missing waveform file fails} -setup {
    set records [reference_records]
    dict set records zero [list [lindex [dict get $records zero] 0] [file join $cases no_such_wave.txt]]
} -body {
    measure::run_bench_figures $records
} -returnCodes error -match glob -result {*cannot read*}

test measure-bench-missing-startup {a missing start-up record fails} -body {
    measure::run_bench_figures [dict remove [reference_records] startup]
} -returnCodes error -match glob -result {*no startup record*}

test measure-bench-missing-record {a missing level record fails} -body {
    measure::run_bench_figures [dict remove [reference_records] zero]
} -returnCodes error -match glob -result {*no zero record*}

test measure-bench-wave-short {a waveform that ends before the power window fails} -setup {
    set records [reference_records]
    set early [write_wave_table bench_wave_early.txt 2e-6]
    dict set records zero [list [lindex [dict get $records zero] 0] $early]
} -body {
    measure::run_bench_figures $records
} -returnCodes error -match glob -result {*power span*outside*}

test measure-bench-seeded {a point without a start-up record gives no ring count} -body {
    set figures [measure::run_bench_figures [dict remove [reference_records] startup] -startup 0]
    list [dict exists $figures rings_running] [dict get $figures offset_pct] \
        [expr {abs([dict get $figures power_uw] + 1.2e6 * [supply_current [expr {$enable_time + 27 * $period}]]) < 1e-6}]
} -result {0 32.0 1}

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
