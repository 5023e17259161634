#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl reports.tcl]

set rtl [list [file join $root rtl ones_count.sv] [file join $root rtl marvix_decimator.sv]]
set model_sources [list [file join $root model marvix_model.sv]]
set model_params [file join $root model typical.params]
if {[info exists env(MARVIX_MODEL_SOURCES)]} {
    set model_sources $env(MARVIX_MODEL_SOURCES)
    set model_params $env(MARVIX_MODEL_PARAMS)
}
set parts [expr {$argc > 0 ? $argv : {bench reset}}]
set work [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : [file join $root build logic]}]

proc fail_run {message} {
    puts stderr "logic: $message"
    exit 1
}

# compile and run one testbench in Icarus; its output
proc simulate {name sources plusargs} {
    global work
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
        fail_run "$name does not compile: $message"
    }
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
        fail_run "$name stopped: $output"
    }
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    return $output
}

file mkdir $work
foreach path [list {*}$rtl {*}$model_sources $model_params] {
    if {![file isfile $path]} {
        fail_run "no $path"
    }
}

# the decimator around the model, every word against the bench's own sinc3
if {"bench" in $parts} {
    set output [simulate logic_tb [list [file join $root benches logic_tb.sv] {*}$rtl {*}$model_sources] \
        [list +params=$model_params]]
    if {[catch {reports::counts $output {words failures full_scale_words} logic_tb} bench]} {
        fail_run $bench
    }
    if {[dict get $bench words] == 0 || [dict get $bench full_scale_words] == 0} {
        fail_run "the logic bench checked [dict get $bench words] words, [dict get $bench full_scale_words] at full scale"
    }
    puts "failures = [dict get $bench failures]"
    puts "words = [dict get $bench words]"
    puts "full_scale_words = [dict get $bench full_scale_words]"
}

# the reset test
if {"reset" in $parts} {
    set output [simulate reset_tb [list [file join $root benches reset_tb.sv] {*}$rtl] {}]
    if {[catch {reports::counts $output {checks unknown_outputs} reset_tb} reset]} {
        fail_run $reset
    }
    if {[dict get $reset checks] == 0} {
        fail_run "the reset test checked no cycle"
    }
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
    puts "reset_checks = [dict get $reset checks]"
}
