package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build tests flow_missing]

# A flow that cannot run stops twice, and the bench fails with the end of the second run's log; it
# keeps the first run's log beside it and prints no figure.
test flow-stops-twice {a flow that stops at both runs fails the bench with its log's end} -body {
    set status [catch {
        exec env FLOW_HOME=/nokit_flow MARVIX_FLOW_WORK=$work \
            [info nameofexecutable] [file join $root benches flow.tcl] 2>@1
    } output]
    list $status [string match "*the flow stopped twice*" $output] \
        [string match "*setup_slack_ns*" $output] [file exists [file join $work flow_first.log]]
} -result {1 1 0 1}

cleanupTests
