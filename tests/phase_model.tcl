# Phase-domain model of the modulator for records with a known level: two linear CCOs, the
# tri-state PFD, two SROs between fL and fH, samplers that count SRO transitions with the fold at
# nine, and the DAC update a fraction of a period after the clock edge. Over a long run the mean
# code equals the input in codes, because the CCO phase difference stays bounded.

namespace eval phase_model {}

proc phase_model::defaults {} {
    dict create period 62.5e-9 f0 20e6 a1 0.09 fl 1.2e6 fh 6.9e6 delay 0.04 \
        spread 0.0 start_p 0.31 start_n 0.07 stages 9
}

# schedule: cycle and input (in codes) pairs; the input changes at that cycle's clock edge
proc phase_model::run {cycles schedule args} {
    set p [dict merge [defaults] $args]
    dict with p {}
    set fs [expr {1.0 / $period}]
    set gain [expr {$a1 * $fs / 2.0}]

    set time 0.0
    set phase_p $start_p
    set phase_n $start_n
    set sro_a 0.0
    set sro_b 0.0
    set last_a 0.0
    set last_b 0.0
    set state 0
    set applied 0
    set pending ""
    set input [lindex $schedule 1]
    set codes {}
    set breaks [list $time $phase_p $phase_n]
    set edges {}

    # the record runs past the last edge, so every edge has crossings on both sides
    set edge 0
    set stop [expr {($cycles + 0.8) * $period}]
    while {$time < $stop} {
        set edge_time [expr {$edge <= $cycles ? ($edge + 0.5) * $period : $stop}]
        set update_time [expr {$pending eq "" ? 1e9 : [lindex $pending 0]}]
        set f_p [expr {$f0 + $gain * ($input - $applied)}]
        set f_n [expr {$f0 - $gain * ($input - $applied)}]
        set cross_p [expr {$time + (floor($phase_p) + 1.0 - $phase_p) / $f_p}]
        set cross_n [expr {$time + (floor($phase_n) + 1.0 - $phase_n) / $f_n}]
        set next [expr {min($edge_time, $update_time, $cross_p, $cross_n)}]

        # advance to the next event
        set step [expr {$next - $time}]
        set phase_p [expr {$phase_p + $f_p * $step}]
        set phase_n [expr {$phase_n + $f_n * $step}]
        set sro_a [expr {$sro_a + 18.0 * ($state == 1 ? $fh : $fl) * $step}]
        set sro_b [expr {$sro_b + 18.0 * ($state == -1 ? $fh : $fl) * $step}]
        set time $next
        lappend breaks $time $phase_p $phase_n

        if {$next == $cross_p} {
            set phase_p [expr {round($phase_p)}]
            set state [expr {$state == -1 ? 0 : 1}]
        } elseif {$next == $cross_n} {
            set phase_n [expr {round($phase_n)}]
            set state [expr {$state == 1 ? 0 : -1}]
        } elseif {$next == $update_time} {
            set applied [lindex $pending 1]
            set pending ""
        } elseif {$edge <= $cycles} {
            set count_a [expr {min(9, int(floor($sro_a) - floor($last_a)))}]
            set count_b [expr {min(9, int(floor($sro_b) - floor($last_b)))}]
            set last_a $sro_a
            set last_b $sro_b
            lappend edges $time [expr {$phase_p - $phase_n}]
            if {$edge < $cycles} {
                lappend codes [expr {$count_a - $count_b}]
                set pending [list [expr {$time + $delay * $period}] [lindex $codes end]]
            }
            incr edge
            foreach {from level} $schedule {
                if {$edge == $from} {
                    set input $level
                }
            }
        }
    }
    dict create codes $codes breaks $breaks edges $edges parameters $p
}

# crossings of each stage, as the measurement reads them from the differential taps; spread moves
# every stage and edge by a fixed fraction of a tap interval
proc phase_model::stages {record ring} {
    set p [dict get $record parameters]
    set count [dict get $p stages]
    set spread [dict get $p spread]
    set column [expr {$ring eq "p" ? 1 : 2}]
    set places {}
    for {set class 0} {$class < 2 * $count} {incr class} {
        set offset [expr {$spread * sin(2.3 * $class + ($ring eq "p" ? 0.0 : 1.1))}]
        lappend places [expr {($class + $offset) / (2.0 * $count)}]
    }
    set stages [lrepeat $count {}]
    set breaks [dict get $record breaks]
    set length [expr {[llength $breaks] / 3}]
    for {set row 0} {$row < $length - 1} {incr row} {
        set left [lindex $breaks [expr {3 * $row + $column}]]
        set right [lindex $breaks [expr {3 * ($row + 1) + $column}]]
        set time_left [lindex $breaks [expr {3 * $row}]]
        set time_right [lindex $breaks [expr {3 * ($row + 1)}]]
        if {$right <= $left} {
            continue
        }
        for {set cycle [expr {int(floor($left)) - 1}]} {$cycle <= int(floor($right)) + 1} {incr cycle} {
            for {set class 0} {$class < 2 * $count} {incr class} {
                set target [expr {$cycle + [lindex $places $class]}]
                if {$target > $left && $target <= $right} {
                    set at [expr {$time_left + ($target - $left) / ($right - $left) * ($time_right - $time_left)}]
                    set stage [expr {$class % $count}]
                    set direction [expr {$class < $count ? 1 : 0}]
                    lset stages $stage end+1 [list $at $direction]
                }
            }
        }
    }
    lmap stage $stages {
        concat {*}[lsort -real -index 0 $stage]
    }
}
