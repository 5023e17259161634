package require Tcl 8.6
package provide marvix_measure 1.0

namespace eval measure {
    namespace export read_table cycle_counts codes sinc3_weights window_mean \
        end_run_cycles cycle_span rising_crossings cco_running sro_running \
        rings_running power_uw sample_cycles crossings ring_phase phase_level read_crossings edge_phases \
        level_summary run_windows run_cycles run_offset run_names run_figures run_bench_figures

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # the DAC takes a new code a few nanoseconds after the clock edge, and the fit of a short
    # window moves the delay by a few hundredths of a period
    variable delay_range {-0.05 0.5}
}

proc measure::fail {message} {
    return -level 2 -code error -errorcode {MEASURE} "measure: $message"
}

proc measure::merge_options {defaults options} {
    if {[llength $options] % 2} {
        fail "options must come in pairs: $options"
    }
    dict for {name value} $options {
        if {![dict exists $defaults $name]} {
            fail "unknown option $name, expected one of [dict keys $defaults]"
        }
    }
    dict merge $defaults $options
}

proc measure::check_number {value what} {
    variable number
    if {![regexp $number $value]} {
        fail "$what is not a number: \"$value\""
    }
}

proc measure::check_index {value what} {
    if {![string is entier -strict $value]} {
        fail "$what is not an integer: \"$value\""
    }
}

# tables

proc measure::read_table {path columns} {
    variable number

    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read table $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] ne ""} {
            lappend rows [list $line_number [regexp -all -inline {\S+} $line]]
        }
    }
    if {[llength $rows] < 2} {
        fail "$path has no data rows"
    }

    set header [lindex $rows 0 1]
    set positions {}
    foreach column $columns {
        set found [lsearch -all -exact $header $column]
        if {[llength $found] == 0} {
            fail "$path has no column \"$column\" (header: $header)"
        }
        if {[llength $found] > 1} {
            fail "$path names column \"$column\" more than once"
        }
        lappend positions [lindex $found 0]
    }

    set width [llength $header]
    set values [lrepeat [llength $columns] {}]
    foreach row [lrange $rows 1 end] {
        lassign $row line_number fields
        if {[llength $fields] != $width} {
            fail "$path line $line_number has [llength $fields] fields, the header has $width"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "$path line $line_number has a field that is not a number: \"$field\""
            }
        }
        set index 0
        foreach position $positions {
            lset values $index end+1 [expr {double([lindex $fields $position])}]
            incr index
        }
    }

    set table {}
    foreach column $columns list $values {
        dict set table $column $list
    }
    return $table
}

proc measure::check_times {times what {strict 1}} {
    set previous {}
    set index 0
    foreach time $times {
        if {$previous ne "" && ($time < $previous || ($strict && $time == $previous))} {
            fail "$what time does not increase at row $index"
        }
        set previous $time
        incr index
    }
}

# codes

# the value each column holds at every sample time: the last simulator point at or before it
proc measure::sample_cycles {table time_column columns sample_times} {
    set times [dict get $table $time_column]
    check_times $times "waveform" 0
    set last [expr {[llength $times] - 1}]
    set samples [dict create $time_column $sample_times]
    foreach column $columns {
        dict set samples $column {}
    }
    set row 0
    set previous ""
    foreach sample $sample_times {
        check_number $sample "sample time"
        if {$previous ne "" && $sample <= $previous} {
            fail "sample times do not increase at $sample"
        }
        if {$sample < [lindex $times 0] || $sample > [lindex $times end]} {
            fail "sample time $sample lies outside the waveform"
        }
        while {$row < $last && [lindex $times [expr {$row + 1}]] <= $sample} {
            incr row
        }
        foreach column $columns {
            dict lappend samples $column [lindex [dict get $table $column] $row]
        }
        set previous $sample
    }
    return $samples
}

proc measure::cycle_counts {table a_columns b_columns chop_column threshold} {
    check_number $threshold "threshold"
    set rows [llength [dict get $table $chop_column]]
    set counts {}
    for {set row 0} {$row < $rows} {incr row} {
        set count_a 0
        foreach column $a_columns {
            if {[lindex [dict get $table $column] $row] > $threshold} {
                incr count_a
            }
        }
        set count_b 0
        foreach column $b_columns {
            if {[lindex [dict get $table $column] $row] > $threshold} {
                incr count_b
            }
        }
        set chop [expr {[lindex [dict get $table $chop_column] $row] > $threshold}]
        lappend counts [list $count_a $count_b $chop]
    }
    return $counts
}

# chop high means the a half served as the DM half
proc measure::codes {counts} {
    set result {}
    foreach cycle $counts {
        lassign $cycle count_a count_b chop
        if {$chop} {
            lappend result [expr {$count_b - $count_a}]
        } else {
            lappend result [expr {$count_a - $count_b}]
        }
    }
    return $result
}

# windows

proc measure::sinc3_weights {length} {
    check_index $length "window length"
    if {$length < 3} {
        fail "window length $length is below 3"
    }
    set boxcar [expr {round($length / 3.0)}]

    set taps [lrepeat [expr {3 * $boxcar - 2}] 0]
    for {set i 0} {$i < $boxcar} {incr i} {
        for {set j 0} {$j < $boxcar} {incr j} {
            for {set k 0} {$k < $boxcar} {incr k} {
                lset taps [expr {$i + $j + $k}] [expr {[lindex $taps [expr {$i + $j + $k}]] + 1}]
            }
        }
    }

    # an odd number of spare cycles cannot be split evenly, so the extra zero goes last
    set spare [expr {$length - [llength $taps]}]
    set lead [expr {$spare / 2}]
    set total [expr {double($boxcar) ** 3}]
    set weights [lrepeat $length 0.0]
    set index $lead
    foreach tap $taps {
        lset weights $index [expr {$tap / $total}]
        incr index
    }
    return $weights
}

proc measure::check_window {count start length what} {
    check_index $start "$what window start"
    check_index $length "$what window length"
    if {$length < 3} {
        fail "$what window length $length is below 3"
    }
    if {$start < 0 || $start + $length > $count} {
        fail "$what window, cycles $start to [expr {$start + $length - 1}], lies outside the $count cycles of data"
    }
}

proc measure::window_mean {values start length {what "level"}} {
    check_window [llength $values] $start $length $what
    set window [lrange $values $start [expr {$start + $length - 1}]]
    set weighted 0.0
    set plain 0.0
    foreach value $window weight [sinc3_weights $length] {
        check_number $value "code"
        set weighted [expr {$weighted + $weight * $value}]
        set plain [expr {$plain + $value}]
    }
    return [dict create sinc3 $weighted plain [expr {$plain / $length}]]
}

# cycles in which either sampler counts at or above the end count, the count of an SRO held at fH
proc measure::end_run_cycles {counts from end_count} {
    check_index $from "end-run start"
    check_index $end_count "end count"
    if {$end_count < 1 || $end_count > 9} {
        fail "end count $end_count lies outside 1 to 9"
    }
    if {$from < 0 || $from >= [llength $counts]} {
        fail "end-run start $from lies outside the [llength $counts] cycles of data"
    }
    set longest 0
    set run 0
    foreach cycle [lrange $counts $from end] {
        lassign $cycle count_a count_b
        if {$count_a >= $end_count || $count_b >= $end_count} {
            incr run
            if {$run > $longest} {
                set longest $run
            }
        } else {
            set run 0
        }
    }
    return $longest
}

# cycle times are mid-cycle samples, so a span runs half a period either side
proc measure::cycle_span {times first last} {
    set count [llength $times]
    check_index $first "first cycle"
    check_index $last "last cycle"
    if {$count < 2} {
        fail "the cycle table needs at least 2 cycles for its period"
    }
    if {$first < 0 || $last >= $count || $last < $first} {
        fail "cycles $first to $last lie outside the $count cycles of data"
    }
    check_times $times "cycle table"
    set half [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1) / 2.0}]
    return [list [expr {[lindex $times $first] - $half}] [expr {[lindex $times $last] + $half}]]
}

proc measure::check_span {times start stop what} {
    check_number $start "$what span start"
    check_number $stop "$what span end"
    if {$stop <= $start} {
        fail "$what span $start to $stop is empty"
    }
    if {[llength $times] < 2} {
        fail "the waveform table needs at least 2 time points"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        fail "$what span $start to $stop lies outside the waveform, [lindex $times 0] to [lindex $times end]"
    }
}

# waveforms

proc measure::rising_crossings {times values threshold start stop} {
    check_span $times $start $stop "crossing"
    set crossings 0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_value < $threshold && $value >= $threshold} {
            set at [expr {$previous_time + ($threshold - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            if {$at >= $start && $at <= $stop} {
                incr crossings
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

proc measure::cco_running {times values threshold start stop {minimum 10}} {
    expr {[rising_crossings $times $values $threshold $start $stop] >= $minimum}
}

# SRO_A takes UP and gives the DP word, SRO_B the DM word; the chop only moves the words between halves
proc measure::sro_running {counts word first last {minimum 18}} {
    if {$word ni {dp dm}} {
        fail "word must be dp or dm, not \"$word\""
    }
    check_index $first "first cycle"
    check_index $last "last cycle"
    if {$first < 0 || $last >= [llength $counts] || $last < $first} {
        fail "cycles $first to $last lie outside the [llength $counts] cycles of data"
    }
    set total 0
    foreach cycle [lrange $counts $first $last] {
        lassign $cycle count_a count_b chop
        if {($word eq "dp") == !$chop} {
            incr total $count_a
        } else {
            incr total $count_b
        }
    }
    expr {$total >= $minimum}
}
proc measure::rings_running {wave counts first last start stop threshold} {
    set times [dict get $wave time]
    set running 0
    foreach output {cco_p cco_n} {
        incr running [cco_running $times [dict get $wave $output] $threshold $start $stop]
    }
    foreach word {dp dm} {
        incr running [sro_running $counts $word $first $last]
    }
    return $running
}

proc measure::power_uw {times currents vdd start stop} {
    check_number $vdd "vdd"
    check_span $times $start $stop "power"
    check_times $times "waveform" 0

    set charge 0.0
    set previous_time {}
    foreach time $times current $currents {
        if {$previous_time ne "" && $time > $previous_time} {
            set left [expr {max($previous_time, $start)}]
            set right [expr {min($time, $stop)}]
            if {$right > $left} {
                set slope [expr {($current - $previous_current) / ($time - $previous_time)}]
                set left_current [expr {$previous_current + $slope * ($left - $previous_time)}]
                set right_current [expr {$previous_current + $slope * ($right - $previous_time)}]
                set charge [expr {$charge + ($left_current + $right_current) / 2.0 * ($right - $left)}]
            }
        }
        set previous_time $time
        set previous_current $current
    }

    # ngspice counts current delivered by the supply as negative
    expr {-$vdd * $charge / ($stop - $start) * 1e6}
}

# ring phase

# zero crossings of plus - minus, as a flat list of time and direction (1 rising, 0 falling)
proc measure::crossings {times plus minus} {
    if {[llength $times] != [llength $plus] || [llength $times] != [llength $minus]} {
        fail "crossing columns differ in length"
    }
    check_times $times "waveform" 0
    set events {}
    set previous_time {}
    foreach time $times high $plus low $minus {
        set difference [expr {$high - $low}]
        if {$previous_time ne "" && $time > $previous_time
                && (($previous < 0 && $difference >= 0) || ($previous >= 0 && $difference < 0))} {
            set at [expr {$previous_time + (0.0 - $previous) * ($time - $previous_time) / ($difference - $previous)}]
            lappend events $at [expr {$difference >= 0}]
        }
        set previous_time $time
        set previous $difference
    }
    return $events
}

# Phase in ring cycles at each query time, from the crossings of every stage of the ring. Each
# stage and edge is one class of event; its place in the cycle is averaged over the record
# against the rising crossings of the first stage, so that uneven stages read no phase error.
proc measure::ring_phase {stages queries} {
    if {[llength $stages] < 2} {
        fail "a ring phase needs at least two stages, got [llength $stages]"
    }
    set events {}
    set index 0
    foreach stage $stages {
        if {[llength $stage] % 2} {
            fail "stage $index crossings do not come in time and direction pairs"
        }
        if {[llength $stage] < 8} {
            fail "stage $index has [expr {[llength $stage] / 2}] crossings, too few for a phase"
        }
        set previous_time {}
        set previous_direction {}
        foreach {time direction} $stage {
            check_number $time "stage $index crossing time"
            if {$direction ni {0 1}} {
                fail "stage $index crossing direction is not 0 or 1: \"$direction\""
            }
            if {$previous_time ne "" && $time <= $previous_time} {
                fail "stage $index crossing times do not increase at $time"
            }
            if {$previous_direction ne "" && $direction == $previous_direction} {
                fail "stage $index crossings do not alternate at $time"
            }
            lappend events [list $time [expr {2 * $index + $direction}]]
            set previous_time $time
            set previous_direction $direction
        }
        incr index
    }
    set events [lsort -real -index 0 $events]
    set classes [expr {2 * [llength $stages]}]

    # the reference is the first stage's rising crossing
    set references {}
    foreach event $events {
        if {[lindex $event 1] == 1} {
            lappend references [lindex $event 0]
        }
    }
    if {[llength $references] < 3} {
        fail "the first stage has fewer than three rising crossings"
    }

    # place of each class in the cycle
    set sums [lrepeat $classes 0.0]
    set counts [lrepeat $classes 0]
    set cycle 0
    set last [expr {[llength $references] - 1}]
    foreach event $events {
        lassign $event time class
        while {$cycle < $last && [lindex $references [expr {$cycle + 1}]] <= $time} {
            incr cycle
        }
        set start [lindex $references $cycle]
        if {$time < $start || $cycle == $last} {
            continue
        }
        set fraction [expr {($time - $start) / ([lindex $references [expr {$cycle + 1}]] - $start)}]
        lset sums $class [expr {[lindex $sums $class] + $fraction}]
        lset counts $class [expr {[lindex $counts $class] + 1}]
    }
    set places {}
    for {set class 0} {$class < $classes} {incr class} {
        if {[lindex $counts $class] == 0} {
            fail "stage [expr {$class / 2}] has no crossing inside a cycle of the first stage"
        }
        lappend places [expr {[lindex $sums $class] / [lindex $counts $class]}]
    }

    # phase of every event, then the queries between events
    set points {}
    set passed 0
    set previous_phase {}
    foreach event $events {
        lassign $event time class
        if {$class == 1} {
            incr passed
        }
        set place [lindex $places $class]
        set phase [expr {$class == 1 ? $passed - 1.0 : $passed - 1.0 + $place}]
        if {$previous_phase ne "" && $phase <= $previous_phase} {
            fail "ring phase does not increase at [format %.6g $time] s, so a stage is out of order"
        }
        lappend points $time $phase
        set previous_phase $phase
    }
    set first [lindex $points 0]
    set final [lindex $points end-1]
    set result {}
    set row 0
    set rows [expr {[llength $points] / 2 - 1}]
    set previous_query {}
    foreach query $queries {
        check_number $query "phase query time"
        if {$previous_query ne "" && $query < $previous_query} {
            fail "phase query times go back at $query"
        }
        if {$query < $first || $query > $final} {
            fail "phase query at $query s lies outside the crossings, $first to $final s"
        }
        while {$row < $rows - 1 && [lindex $points [expr {2 * ($row + 1)}]] <= $query} {
            incr row
        }
        lassign [lrange $points [expr {2 * $row}] [expr {2 * $row + 3}]] left_time left_phase right_time right_phase
        lappend result [expr {$left_phase + ($right_phase - $left_phase) * ($query - $left_time) / ($right_time - $left_time)}]
        set previous_query $query
    }
    return $result
}

proc measure::solve3 {matrix vector} {
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            return {}
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k 0} {$k < 3} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    lmap row {0 1 2} {expr {[lindex $vector $row] / [lindex $matrix $row $row]}}
}

# Level of a short window, from the first integrator's balance. Over cycle k the CCO phase
# difference grows by c - b0 y(k) - b1 y(k-1): the code applied in the cycle, and the previous one
# for the part of the cycle before the DAC updates. c, b0 and b1 are fitted over the cycles from
# fit_from to the window's end, and the level is the mean of the applied codes plus the phase
# gained over the window, over a1 = b0 + b1 and the window length. phases holds the CCO phase
# difference at the clock edge that starts each cycle, and one more at the end.
proc measure::phase_level {codes phases first length fit_from} {
    check_window [llength $codes] $first $length "phase level"
    check_index $fit_from "fit start"
    set last [expr {$first + $length - 1}]
    if {$fit_from < 1 || $fit_from > $first} {
        fail "the fit starts at cycle $fit_from, outside 1 to the window start $first"
    }
    if {[llength $phases] < $last + 2} {
        fail "[llength $phases] phases for a window that ends at cycle $last"
    }
    for {set cycle [expr {$fit_from - 1}]} {$cycle <= $last} {incr cycle} {
        check_number [lindex $codes $cycle] "code of cycle $cycle"
    }
    for {set cycle $fit_from} {$cycle <= $last + 1} {incr cycle} {
        check_number [lindex $phases $cycle] "phase at cycle $cycle"
    }

    # least squares on the phase steps
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    set steps 0
    for {set cycle $fit_from} {$cycle <= $last} {incr cycle} {
        set step [expr {[lindex $phases [expr {$cycle + 1}]] - [lindex $phases $cycle]}]
        set regressors [list 1.0 [expr {-double([lindex $codes $cycle])}] \
            [expr {-double([lindex $codes [expr {$cycle - 1}]])}]]
        for {set row 0} {$row < 3} {incr row} {
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] \
                    + [lindex $regressors $row] * [lindex $regressors $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] + [lindex $regressors $row] * $step}]
        }
        incr steps
    }

    set plain 0.0
    foreach code [lrange $codes $first $last] {
        set plain [expr {$plain + $code}]
    }
    set plain [expr {$plain / $length}]
    set gained [expr {[lindex $phases [expr {$last + 1}]] - [lindex $phases $first]}]
    set solution [solve3 $matrix $vector]

    # a code that never moves leaves a1 unknown; only a window that gained no phase is then read
    if {$solution eq ""} {
        if {abs($gained) > 1e-3} {
            fail "the codes do not move, so a1 cannot be fitted, and the window gained [format %.4g $gained] cycles"
        }
        return [dict create level $plain plain $plain a1 0.0 delay 0.0 gained $gained residual 0.0]
    }
    lassign $solution offset now before
    set a1 [expr {$now + $before}]
    if {$a1 <= 0.01 || $a1 > 1.0} {
        fail "fitted a1 [format %.4g $a1] lies outside 0.01 to 1"
    }
    # a phase list that is off by an edge still fits, with a delay near a whole period
    variable delay_range
    lassign $delay_range shortest longest
    set delay [expr {$before / $a1}]
    if {$delay < $shortest || $delay > $longest} {
        fail "fitted DAC delay [format %.4g $delay] periods lies outside $shortest to $longest"
    }
    set residual 0.0
    for {set cycle $fit_from} {$cycle <= $last} {incr cycle} {
        set step [expr {[lindex $phases [expr {$cycle + 1}]] - [lindex $phases $cycle]}]
        set model [expr {$offset - $now * [lindex $codes $cycle] - $before * [lindex $codes [expr {$cycle - 1}]]}]
        set residual [expr {$residual + ($step - $model) ** 2}]
    }
    set applied 0.0
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        set applied [expr {$applied + $now * [lindex $codes $cycle] + $before * [lindex $codes [expr {$cycle - 1}]]}]
    }
    dict create level [expr {($applied + $gained) / ($a1 * $length)}] plain $plain a1 $a1 \
        delay $delay gained $gained residual [expr {sqrt($residual / $steps)}]
}

# figures

proc measure::check_nominal {nominal} {
    check_number $nominal "nominal full-scale code"
    if {$nominal <= 0} {
        fail "nominal full-scale code $nominal is not positive"
    }
}

# offset, bow and gain from the three level codes, and the start-up error where a start-up code is
# given
proc measure::level_summary {positive zero negative startup nominal} {
    set span [expr {$positive - $negative}]
    if {$span == 0} {
        fail "the +0.8 and -0.8 codes are equal, so the full-scale code is zero"
    }
    set fs [expr {$span / 1.6}]
    set figures [dict create \
        fs $fs \
        span_fs [expr {$span / $nominal}] \
        offset_pct [expr {100.0 * $zero / $fs}] \
        bow_pct [expr {100.0 * ($positive + $negative - 2.0 * $zero) / 2.0 / $fs}] \
        gain_error_pct [expr {100.0 * ($fs / $nominal - 1.0)}]]
    if {$startup ne ""} {
        dict set figures startup_error_pct [expr {100.0 * ($startup - $positive) / $fs}]
    }
    return $figures
}

# Cycles count from en. Every point holds +0.8 FS from power-up in its first run: at a nominal
# point the start-up run, which carries the ring check, the start-up window and then the +0.8 FS
# level, and at a seeded point a shorter +0.8 FS run, read as soon as the loop has settled. The
# zero run continues from the first run's state at cycle branch 0 and the -0.8 FS run from the
# zero run's at its own cycle branch 1; each steps to its level at its start, settles and is read
# over the level window, in its own cycles. The fits of the phase level start at fit_level in a
# level run and at fit_startup or fit_seeded in the first run.
proc measure::run_windows {} {
    dict create level {8 8} startup {48 33} startup_level {81 8} seeded_level {39 8} rings {16 32} \
        end_run_from 48 fit_level 2 fit_startup 48 fit_seeded 32 branch {48 8}
}

proc measure::check_windows {windows names} {
    foreach name $names {
        if {![dict exists $windows $name]} {
            fail "no $name window"
        }
    }
    foreach name {level startup_level seeded_level} {
        if {[dict exists $windows $name]} {
            lassign [dict get $windows $name] start length
            check_index $start "$name window start"
            check_index $length "$name window length"
        }
    }
    if {[dict exists $windows branch]} {
        set branch [dict get $windows branch]
        if {[llength $branch] != 2} {
            fail "the branch window needs the zero and -0.8 FS branch cycles: \"$branch\""
        }
        foreach cycle $branch {
            check_index $cycle "branch cycle"
        }
        lassign $branch zero negative
        # the phase level reads the CCO phase at the clock edge after the window, which a seeded
        # +0.8 FS run, ending a quarter period after the branch cycle starts, holds only if the
        # window ends a cycle before the branch
        if {[dict exists $windows seeded_level]} {
            lassign [dict get $windows seeded_level] start length
            if {$start + $length >= $zero} {
                fail "the seeded +0.8 FS window ends at cycle [expr {$start + $length}], too late for the zero run's branch at $zero"
            }
        }
        if {[dict exists $windows level]} {
            lassign [dict get $windows level] start length
            if {$negative > $start} {
                fail "the -0.8 FS run branches at cycle $negative of the zero run, before its level window at $start"
            }
        }
    }
}

# cycles that each run must cover
proc measure::run_cycles {windows run} {
    check_windows $windows {level startup_level branch}
    if {$run eq "startup"} {
        lassign [dict get $windows startup_level] start length
        return [expr {$start + $length}]
    }
    if {$run eq "positive"} {
        return [lindex [dict get $windows branch] 0]
    }
    lassign [dict get $windows level] start length
    expr {$start + $length}
}

# the first cycle of a run, counted from en
proc measure::run_offset {windows run} {
    if {$run in {startup positive}} {
        return 0
    }
    lassign [dict get $windows branch] zero negative
    expr {$run eq "zero" ? $zero : $zero + $negative}
}

proc measure::run_names {startup} {
    expr {$startup ? {startup zero negative} : {positive zero negative}}
}

# the run, window and fit start of each level, in the run's own cycles
proc measure::level_window {windows startup level} {
    if {$level eq "positive"} {
        if {$startup} {
            lassign [dict get $windows startup_level] start length
            return [list startup $start $length [dict get $windows fit_startup]]
        }
        lassign [dict get $windows seeded_level] start length
        return [list positive $start $length [dict get $windows fit_seeded]]
    }
    lassign [dict get $windows level] start length
    list $level $start $length [dict get $windows fit_level]
}

# the fit start of a run, in its own cycles
proc measure::run_fit {windows run} {
    switch -- $run {
        startup {return [dict get $windows fit_startup]}
        positive {return [dict get $windows fit_seeded]}
        default {return [dict get $windows fit_level]}
    }
}

# runs: for each run, its cycle counts and the CCO phase difference at each cycle's clock edge
proc measure::run_figures {runs windows args} {
    set options [merge_options {-nominal 2.75 -end_count "" -startup 1} $args]
    set nominal [dict get $options -nominal]
    check_nominal $nominal
    set startup [dict get $options -startup]
    if {![string is boolean -strict $startup]} {
        fail "-startup must be a boolean: \"$startup\""
    }
    check_windows $windows {level startup startup_level seeded_level end_run_from fit_level fit_startup \
        fit_seeded branch}
    if {!$startup && [dict exists $runs startup]} {
        fail "a start-up run was given to a point without one"
    }
    if {$startup && [dict exists $runs positive]} {
        fail "a +0.8 FS level run was given to a point with a start-up run"
    }

    set figures {}
    set longest 0
    set codes {}
    foreach run [run_names $startup] {
        if {![dict exists $runs $run]} {
            fail "no $run run"
        }
        foreach part {counts phases} {
            if {![dict exists $runs $run $part]} {
                fail "the $run run has no $part"
            }
        }
        set counts [dict get $runs $run counts]
        dict set codes $run [codes $counts]
        # a seeded +0.8 FS run ends before the end-run window and counts no end run
        set from [expr {max(0, [dict get $windows end_run_from] - [run_offset $windows $run])}]
        if {$run eq "positive" && $from >= [llength $counts]} {
            continue
        }
        set longest [expr {max($longest, [end_run_cycles $counts $from [dict get $options -end_count]])}]
    }

    foreach level {positive zero negative} {
        lassign [level_window $windows $startup $level] run start length fit
        set reading [phase_level [dict get $codes $run] [dict get $runs $run phases] $start $length $fit]
        dict set figures code_$level [dict get $reading level]
        dict set figures plain_$level [dict get $reading plain]
        dict set figures a1_$level [dict get $reading a1]
        dict set figures delay_$level [dict get $reading delay]
    }
    set startup_code ""
    if {$startup} {
        lassign [dict get $windows startup] start length
        set mean [window_mean [dict get $codes startup] $start $length "startup"]
        set startup_code [dict get $mean sinc3]
        dict set figures code_startup $startup_code
        dict set figures plain_startup [dict get $mean plain]
    }
    set figures [dict merge $figures [level_summary [dict get $figures code_positive] \
        [dict get $figures code_zero] [dict get $figures code_negative] $startup_code $nominal]]
    dict set figures end_run_cycles $longest
    return $figures
}

proc measure::read_counts {path options} {
    set columns [concat [list [dict get $options -time]] \
        [dict get $options -a] [dict get $options -b] [list [dict get $options -chop]]]
    set table [read_table $path $columns]
    set times [dict get $table [dict get $options -time]]
    check_times $times "cycle table"
    set counts [cycle_counts $table [dict get $options -a] [dict get $options -b] \
        [dict get $options -chop] [expr {[dict get $options -vdd] / 2.0}]]
    list $times $counts
}

proc measure::read_wave {path options} {
    set columns [list [dict get $options -wave_time] [dict get $options -current] \
        [dict get $options -cco_p] [dict get $options -cco_n]]
    set table [read_table $path $columns]
    set wave [dict create \
        time [dict get $table [dict get $options -wave_time]] \
        current [dict get $table [dict get $options -current]] \
        cco_p [dict get $table [dict get $options -cco_p]] \
        cco_n [dict get $table [dict get $options -cco_n]]]
    check_times [dict get $wave time] "waveform" 0
    return $wave
}

# a crossing table has one line a crossing: ring (p or n), stage, time and direction
proc measure::read_crossings {path stages} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read crossing table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rings [dict create p [lrepeat $stages {}] n [lrepeat $stages {}]]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail "$path line $line_number has [llength $fields] fields, not ring, stage, time and direction"
        }
        lassign $fields ring stage time direction
        if {$ring ni {p n}} {
            fail "$path line $line_number names ring \"$ring\", not p or n"
        }
        if {![string is entier -strict $stage] || $stage < 0 || $stage >= $stages} {
            fail "$path line $line_number has stage \"$stage\" outside 0 to [expr {$stages - 1}]"
        }
        if {![regexp $number $time]} {
            fail "$path line $line_number has a time that is not a number: \"$time\""
        }
        dict set rings $ring [lreplace [dict get $rings $ring] $stage $stage \
            [concat [lindex [dict get $rings $ring] $stage] [list [expr {double($time)}] $direction]]]
    }
    return $rings
}

# CCO phase difference, p less n, at the clock edge that starts each cycle, from fit_from on;
# crossings more than a cycle before the first edge are left out, because the rings start from
# power-up with glitches
proc measure::edge_phases {crossings cycles period fit_from} {
    set queries {}
    for {set cycle $fit_from} {$cycle <= $cycles} {incr cycle} {
        lappend queries [expr {($cycle + 0.5) * $period}]
    }
    set from [expr {($fit_from - 0.5) * $period}]
    foreach ring {p n} {
        set stages {}
        foreach stage [dict get $crossings $ring] {
            set kept {}
            foreach {time direction} $stage {
                if {$time >= $from} {
                    lappend kept $time $direction
                }
            }
            lappend stages $kept
        }
        dict set crossings $ring $stages
    }
    set phase_p [ring_phase [dict get $crossings p] $queries]
    set phase_n [ring_phase [dict get $crossings n] $queries]
    set phases [lrepeat $fit_from ""]
    foreach p $phase_p n $phase_n {
        lappend phases [expr {$p - $n}]
    }
    return $phases
}

# records: for each run, its cycle table, waveform table and crossing table, with times from the
# run's own start
proc measure::run_bench_figures {records args} {
    set default_a {}
    set default_b {}
    for {set bit 0} {$bit < 9} {incr bit} {
        lappend default_a a$bit
        lappend default_b b$bit
    }
    set options [merge_options [dict create \
        -vdd 1.2 -nominal 2.75 -end_count "" -windows [run_windows] -startup 1 -period 62.5e-9 \
        -stages 9 -time time -a $default_a -b $default_b -chop chop \
        -wave_time time -current i_vdd -cco_p cco_p -cco_n cco_n] $args]
    set vdd [dict get $options -vdd]
    check_number $vdd "vdd"
    set period [dict get $options -period]
    check_number $period "period"
    set windows [dict get $options -windows]
    check_windows $windows {level rings fit_level fit_startup fit_seeded seeded_level}
    set startup [dict get $options -startup]
    if {![string is boolean -strict $startup]} {
        fail "-startup must be a boolean: \"$startup\""
    }

    set runs {}
    foreach run [run_names $startup] {
        if {![dict exists $records $run]} {
            fail "no $run record"
        }
        lassign [dict get $records $run] cycle_path wave_path crossing_path
        lassign [read_counts $cycle_path $options] times counts
        set cycles [llength $counts]
        set fit [run_fit $windows $run]
        set crossings [read_crossings $crossing_path [dict get $options -stages]]
        dict set runs $run counts $counts
        # a seeded +0.8 FS run ends a quarter period into its last cycle, so its phases stop at
        # the edge after its window
        set edges $cycles
        if {$run eq "positive"} {
            lassign [dict get $windows seeded_level] start length
            set edges [expr {min($cycles, $start + $length)}]
        }
        dict set runs $run phases [edge_phases $crossings $edges $period $fit]
        dict set cycle_times $run $times
    }
    set figures [run_figures $runs $windows -nominal [dict get $options -nominal] \
        -end_count [dict get $options -end_count] -startup $startup]

    # rings at the start of the start-up run
    if {$startup} {
        set counts [dict get $runs startup counts]
        set times [dict get $cycle_times startup]
        set wave [read_wave [lindex [dict get $records startup] 1] $options]
        lassign [dict get $windows rings] start length
        check_window [llength $counts] $start $length "rings"
        set last [expr {$start + $length - 1}]
        lassign [cycle_span $times $start $last] span_start span_stop
        dict set figures rings_running [rings_running $wave $counts $start $last \
            $span_start $span_stop [expr {$vdd / 2.0}]]
    }

    # power over the level window of the zero run
    set counts [dict get $runs zero counts]
    set times [dict get $cycle_times zero]
    set wave [read_wave [lindex [dict get $records zero] 1] $options]
    lassign [dict get $windows level] start length
    check_window [llength $counts] $start $length "power"
    lassign [cycle_span $times $start [expr {$start + $length - 1}]] span_start span_stop
    dict set figures power_uw [power_uw [dict get $wave time] [dict get $wave current] \
        $vdd $span_start $span_stop]

    return $figures
}
