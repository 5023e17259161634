package require Tcl 8.6
package provide marvix_measure 1.0

namespace eval measure {
    namespace export read_table cycle_counts codes sinc3_weights window_mean \
        end_run_cycles cycle_span rising_crossings cco_running sro_running \
        rings_running power_uw sample_cycles \
        level_summary run_windows run_cycles run_offset run_names run_figures run_bench_figures

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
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

proc measure::end_run_cycles {counts {from 48} {end_count 9}} {
    check_index $from "end-run start"
    if {$from < 0 || $from >= [llength $counts]} {
        fail "end-run start $from lies outside the [llength $counts] cycles of data"
    }
    set longest 0
    set run 0
    foreach cycle [lrange $counts $from end] {
        lassign $cycle count_a count_b
        if {$count_a == $end_count || $count_b == $end_count} {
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

# Cycles count from en. The start-up run holds +0.8 FS from power-up and carries the ring check and
# the start-up window. The level runs continue a prefix run that powers up at zero, so their first
# cycle is the prefix's length: they step to their level there and read it after nine cycles of
# settling.
proc measure::run_windows {} {
    dict create prefix 30 level {39 36} startup {48 33} rings {16 32} end_run_from 48
}

proc measure::check_windows {windows names} {
    foreach name $names {
        if {![dict exists $windows $name]} {
            fail "no $name window"
        }
    }
    set prefix [dict get $windows prefix]
    check_index $prefix "prefix length"
    lassign [dict get $windows level] start length
    check_index $start "level window start"
    if {$prefix < 1 || $start < $prefix} {
        fail "the level window starts at cycle $start, before the prefix of $prefix cycles ends"
    }
}

# cycles that each run must cover
proc measure::run_cycles {windows run} {
    check_windows $windows {prefix level startup}
    if {$run eq "startup"} {
        lassign [dict get $windows startup] start length
        return [expr {$start + $length}]
    }
    lassign [dict get $windows level] start length
    expr {$start + $length - [dict get $windows prefix]}
}

# the first cycle of a run, counted from en
proc measure::run_offset {windows run} {
    expr {$run eq "startup" ? 0 : [dict get $windows prefix]}
}

proc measure::run_names {startup} {
    expr {$startup ? {positive zero negative startup} : {positive zero negative}}
}

proc measure::run_figures {runs windows args} {
    set options [merge_options {-nominal 2.75 -end_count 9 -startup 1} $args]
    set nominal [dict get $options -nominal]
    check_nominal $nominal
    set startup [dict get $options -startup]
    if {![string is boolean -strict $startup]} {
        fail "-startup must be a boolean: \"$startup\""
    }
    check_windows $windows {prefix level startup end_run_from}
    if {!$startup && [dict exists $runs startup]} {
        fail "a start-up run was given to a point without one"
    }

    set figures {}
    set longest 0
    foreach run [run_names $startup] {
        if {![dict exists $runs $run]} {
            fail "no $run run"
        }
        set counts [dict get $runs $run]
        set codes [codes $counts]
        set offset [run_offset $windows $run]
        set window [expr {$run eq "startup" ? "startup" : "level"}]
        lassign [dict get $windows $window] start length
        set mean [window_mean $codes [expr {$start - $offset}] $length $run]
        dict set figures code_$run [dict get $mean sinc3]
        dict set figures plain_$run [dict get $mean plain]
        set from [expr {max(0, [dict get $windows end_run_from] - $offset)}]
        set longest [expr {max($longest, [end_run_cycles $counts $from [dict get $options -end_count]])}]
    }
    set figures [dict merge $figures [level_summary [dict get $figures code_positive] \
        [dict get $figures code_zero] [dict get $figures code_negative] \
        [expr {$startup ? [dict get $figures code_startup] : ""}] $nominal]]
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

# records: for each run, its cycle table and waveform table, with times from the run's own start
proc measure::run_bench_figures {records args} {
    set default_a {}
    set default_b {}
    for {set bit 0} {$bit < 9} {incr bit} {
        lappend default_a a$bit
        lappend default_b b$bit
    }
    set options [merge_options [dict create \
        -vdd 1.2 -nominal 2.75 -end_count 9 -windows [run_windows] -startup 1 \
        -time time -a $default_a -b $default_b -chop chop \
        -wave_time time -current i_vdd -cco_p cco_p -cco_n cco_n] $args]
    set vdd [dict get $options -vdd]
    check_number $vdd "vdd"
    set windows [dict get $options -windows]
    check_windows $windows {prefix level rings}
    set startup [dict get $options -startup]
    if {![string is boolean -strict $startup]} {
        fail "-startup must be a boolean: \"$startup\""
    }

    set runs {}
    foreach run [run_names $startup] {
        if {![dict exists $records $run]} {
            fail "no $run record"
        }
        lassign [dict get $records $run] cycle_path wave_path
        lassign [read_counts $cycle_path $options] times counts
        dict set runs $run $counts
        dict set cycle_times $run $times
    }
    set figures [run_figures $runs $windows -nominal [dict get $options -nominal] \
        -end_count [dict get $options -end_count] -startup $startup]

    # rings at the start of the start-up run
    if {$startup} {
        set counts [dict get $runs startup]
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
    set counts [dict get $runs zero]
    set times [dict get $cycle_times zero]
    set wave [read_wave [lindex [dict get $records zero] 1] $options]
    lassign [dict get $windows level] start length
    set start [expr {$start - [run_offset $windows zero]}]
    check_window [llength $counts] $start $length "power"
    lassign [cycle_span $times $start [expr {$start + $length - 1}]] span_start span_stop
    dict set figures power_uw [power_uw [dict get $wave time] [dict get $wave current] \
        $vdd $span_start $span_stop]

    return $figures
}
