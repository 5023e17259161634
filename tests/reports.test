package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl reports.tcl]
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# corner slack

test slack-known {each corner's setup and hold slack as printed} -body {
    set slack [reports::corner_slack [case flow_slack.rpt] {slow fast}]
    list [dict get $slack slow setup] [dict get $slack slow hold] \
        [dict get $slack fast setup] [dict get $slack fast hold]
} -result {44.8171 0.3766 46.2492 0.0815}

test slack-worst-fast {the worst is the fast corner's hold and the slow corner's setup} -body {
    set slack [reports::corner_slack [case flow_slack.rpt] {slow fast}]
    list [reports::worst $slack setup] [reports::worst $slack hold]
} -result {44.8171 0.0815}

test slack-worst-slow {the same values in the other order, with a negative setup slack} -body {
    set slack [reports::corner_slack [case flow_slack_slow_worse.rpt] {slow fast}]
    list [reports::worst $slack setup] [reports::worst $slack hold]
} -result {-0.0420 0.0815}

test slack-missing-report {a missing report fails} -body {
    reports::corner_slack [case flow_slack_absent.rpt] {slow fast}
} -returnCodes error -match glob -result {no report *}

test slack-missing-corner {a report without the fast corner's hold fails} -body {
    reports::corner_slack [case flow_slack_no_fast_hold.rpt] {slow fast}
} -returnCodes error -match glob -result {no hold slack for corner fast *}

test slack-garbled {a slack that is not a number fails} -body {
    reports::corner_slack [case flow_slack_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {unread line *fast hold nan}

# design size

test design-known {cell count and area} -body {
    set size [reports::design [case flow_design.rpt] {cells area_um2}]
    list [dict get $size cells] [dict get $size area_um2]
} -result {1226 19078.42}

test design-garbled {an area with a thousands separator fails} -body {
    reports::design [case flow_design_garbled.rpt] {cells area_um2}
} -returnCodes error -match glob -result {unread value in *area_um2 19,078.42}

test design-missing {a missing report fails} -body {
    reports::design [case flow_design_absent.rpt] {cells area_um2}
} -returnCodes error -match glob -result {no report *}

# routing violations

test route-last {the count after the last iteration, not the first} -body {
    reports::route_violations [case flow_route.log]
} -result 3

test route-clean {a clean route reads zero} -body {
    reports::route_violations [case flow_route_clean.log]
} -result 0

test route-unfinished {a log that stops before routing completes fails} -body {
    reports::route_violations [case flow_route_unfinished.log]
} -returnCodes error -match glob -result {detailed routing did not finish *}

test route-garbled {a count that is not an integer fails} -body {
    reports::route_violations [case flow_route_garbled.log]
} -returnCodes error -match glob -result {unread count *}

test route-missing {a missing log fails} -body {
    reports::route_violations [case flow_route_absent.log]
} -returnCodes error -match glob -result {no report *}

# testbench counts

test counts-known {the counts that a testbench prints} -body {
    set counts [reports::counts [read_case logic_bench.log] {words failures full_scale_words} bench]
    list [dict get $counts words] [dict get $counts failures] [dict get $counts full_scale_words]
} -result {1190 4 553}

test counts-stopped {a testbench that stops before its summary fails} -body {
    reports::counts [read_case logic_bench_stopped.log] {words failures} bench
} -returnCodes error -result {no failures in bench}

test counts-garbled {a count that is not an integer fails} -body {
    reports::counts [read_case logic_bench_garbled.log] {words failures} bench
} -returnCodes error -result {unread count in bench: failures = x}

test counts-twice {a count printed twice fails} -body {
    reports::counts "failures = 0\nfailures = 2\n" {failures} bench
} -returnCodes error -result {failures printed twice in bench}

cleanupTests
