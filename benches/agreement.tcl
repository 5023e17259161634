#!/usr/bin/env tclsh
# The model at the loop bench's corner, from block runs of its own, at the loop's three DC levels.
# The loop bench starts it in a slot of its own, in the folder where it writes codes.txt.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl model_run.tcl]

set seed 0

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "agreement: $name is not set; the loop bench runs this script"
        exit 1
    }
}
set temperature 27
if {[info exists env(SIGNOFF_TEMP)] && $env(SIGNOFF_TEMP) ne ""} {
    set temperature $env(SIGNOFF_TEMP)
}
set folder [pwd]

if {[catch {
    lassign [model_run::characterise $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $temperature] \
        blocks parameters_path
    set binary [file join $root build model model_bench]
    set lines {}
    foreach {name level} {positive 0.8 zero 0 negative -0.8} {
        lassign [model_run::run $binary $parameters_path $folder $name $model_run::record \
            $model_run::settle $seed [list +dc=$level]] codes peak cpu
        lappend lines [format "%s %.6f" $name [model_run::mean $codes]]
    }
} message]} {
    puts stderr "agreement: $message"
    exit 1
}

set channel [open [file join $folder codes.txt] w]
puts $channel [join $lines \n]
close $channel
