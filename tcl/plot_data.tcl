# The datasheet's curve data (tcl/plots.tcl) from the model, with a parameter file that a model
# bench run wrote at tt: tclsh tcl/plot_data.tcl PARAMETERS FOLDER
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl model_run.tcl]

set fs 16e6
set band 250e3
set record 262144
set settle 512
set seed 0
set tone_bin 331

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/plot_data.tcl PARAMETERS FOLDER"
    exit 2
}
lassign $argv parameters folder
set parameters [file normalize $parameters]
file mkdir $folder
set runs [file join $folder runs]
file mkdir $runs
set binary [file join $root build model model_bench]
set tone_hz [expr {$tone_bin * $fs / $record}]

if {[catch {
    # the -3 dBFS tone, as the model bench runs it
    lassign [model_run::run $binary $parameters $runs tone $record $settle $seed \
        [list +dbfs=-3 +fin=$tone_hz]] codes
    write_lines [file join $folder codes_tt.txt] $codes

    # SNDR against level
    set lines {}
    foreach level {-60 -50 -40 -30 -20 -12 -9 -6 -4 -3 -2 -1} {
        lassign [model_run::run $binary $parameters $runs level $record $settle $seed \
            [list +dbfs=$level +fin=$tone_hz]] codes
        set figures [spectrum::analyse $codes $fs $band -fin $tone_hz]
        lappend lines [format "%g %.3f" $level [dict get $figures sndr_db]]
    }
    write_lines [file join $folder sndr_level.txt] [linsert $lines 0 "# dBFS SNDR_dB"]

    # DC transfer
    set lines {}
    for {set step -9} {$step <= 9} {incr step} {
        set level [expr {$step / 10.0}]
        lassign [model_run::run $binary $parameters $runs dc $record $settle $seed [list +dc=$level]] codes
        lappend lines [format "%g %.6f" $level [model_run::mean $codes]]
    }
    write_lines [file join $folder dc_model.txt] [linsert $lines 0 "# FS mean_code"]
} message]} {
    puts stderr "plot data: $message"
    exit 1
}
