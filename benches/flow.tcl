#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl reports.tcl]

set design marvix_decimator
set platform ihp-sg13g2
set corners {slow fast}
set flow_home [expr {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne "" ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
# the run folder; the bench's own test gives another, so that it leaves a sign-off's folder alone
set work [expr {[info exists env(MARVIX_FLOW_WORK)] && $env(MARVIX_FLOW_WORK) ne "" \
    ? [file normalize $env(MARVIX_FLOW_WORK)] : [file join $root build flow]}]
set sources {rtl/ones_count.sv rtl/marvix_decimator.sv}

proc fail_run {message} {
    puts stderr "flow: $message"
    exit 1
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# children's CPU seconds so far, from /proc
proc children_cpu {} {
    set channel [open /proc/[pid]/stat r]
    set fields [split [lindex [split [read $channel] )] 1]]
    close $channel
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / 100.0}]
}

# run folder
file delete -force $work
file mkdir [file join $work src]
set verilog {}
foreach source $sources {
    file copy [file join $root $source] [file join $work src]
    lappend verilog [file join $work src [file tail $source]]
}
file copy [file join $root flow $design.sdc] [file join $work src]

# Metal1 to Metal5 get the cells' grid (0.48 um across, 0.42 um up), where the platform's
# tracks miss it, and global routing keeps 30% of each layer in reserve.
set tracks {}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
}
append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
write_text [file join $work make_tracks.tcl] $tracks
write_text [file join $work fastroute.tcl] [join {
    {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
    {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
} \n]\n

# slack of each corner and the design's size, on the extracted final layout
write_text [file join $work corner_slack.tcl] [string map [list @corners@ $corners] {
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set channel [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner {@corners@} {
    puts $channel [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts $channel [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $channel
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set channel [open [file join $::env(REPORTS_DIR) 6_design.rpt] w]
puts $channel "cells $cells"
puts $channel [format "area_um2 %.2f" [expr {$area / $micron / $micron}]]
close $channel
}]

# The kit's Liberty allows a fanout of 8, which binds the clock tree's leaves as well.
write_text [file join $work config.mk] [string map [list @design@ $design @platform@ $platform \
        @verilog@ [join $verilog] @work@ $work @corners@ $corners] {
export DESIGN_NAME = @design@
export DESIGN_NICKNAME = @design@
export PLATFORM = @platform@
export VERILOG_FILES = @verilog@
export SDC_FILE = @work@/src/@design@.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 62500

export CORNERS = @corners@
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/@platform@/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/@platform@/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = @work@/make_tracks.tcl
export FASTROUTE_TCL = @work@/fastroute.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = @work@/corner_slack.tcl
}]

# the stock flow, on one thread; a make that calls this bench passes its job server in MAKEFLAGS,
# and the flow's make then runs its steps in parallel, which its rules do not allow
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}
# the last lines of a log, for a failure's message
proc log_tail {path count} {
    if {[catch {open $path r} channel]} {
        return "(no log: $channel)"
    }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# A flow that stops is run once more from a clean folder, and the figure flow_runs says so; the
# first run's log is kept as flow_first.log. A flow that stops twice fails the bench with the end
# of its log.
set start [clock milliseconds]
set cpu_before [children_cpu]
set runs 0
while 1 {
    incr runs
    foreach folder {objects logs reports results} {
        file delete -force [file join $work $folder]
    }
    set status [catch {
        exec make -C $flow_home DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work \
            FLOW_HOME=$flow_home NUM_CORES=1 finish > [file join $work flow.log] 2>@1
    } message]
    if {!$status} {
        break
    }
    if {$runs >= 2} {
        fail_run "the flow stopped twice; the end of [file join $work flow.log]:\n[log_tail [file join $work flow.log] 25]"
    }
    file rename -force [file join $work flow.log] [file join $work flow_first.log]
}
set cpu [expr {[children_cpu] - $cpu_before}]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]

# figures
set reports [file join $work reports $platform $design base]
set logs [file join $work logs $platform $design base]
if {[catch {
    set slack [reports::corner_slack [file join $reports 6_corner_slack.rpt] $corners]
    set size [reports::design [file join $reports 6_design.rpt] {cells area_um2}]
    set violations [reports::route_violations [file join $logs 5_2_route.log]]
} message]} {
    fail_run $message
}
puts [format "setup_slack_ns = %.4f" [reports::worst $slack setup]]
puts [format "hold_slack_ns = %.4f" [reports::worst $slack hold]]
puts "route_violations = $violations"
foreach corner $corners {
    puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $slack $corner setup]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $slack $corner hold]]
}
puts "cells = [dict get $size cells]"
puts "area_um2 = [dict get $size area_um2]"
puts [format "cpu_s = %.1f" $cpu]
puts [format "wall_s = %.1f" $wall]
puts "flow_runs = $runs"
