package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval plots {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable fs 16e6
    variable band 250e3
    variable record 262144
    variable size "640,400"

    # tcl/plot_data.tcl (make plot-data) writes the first three of these plain text files into one
    # folder. codes_tt.txt holds one number a line and nothing else. In the others, lines that begin
    # with # are comments, and every other line holds numbers separated by spaces.
    #   codes_tt.txt       the model's output code at tt, one a clock, 65,536 lines, for a -3 dBFS
    #                      20 kHz tone at 16 MHz
    #   sndr_level.txt     input level (dBFS) and SNDR (dB), one level a line, at least three lines
    #   dc_model.txt       DC input (fraction of full scale, -1 to 1) and the model's mean code,
    #                      at least three lines
    #   dc_transistors.txt DC input (fraction of full scale) and the transistors' mean code, from
    #                      the loop bench at tt, at least two lines
    # In place of dc_transistors.txt, the loop bench's folder of one point in a sign-off run can be
    # given, and its printed codes at -0.8, 0 and +0.8 of full scale are taken.
    variable inputs {
        codes_tt.txt
        sndr_level.txt
        dc_model.txt
    }
    variable loop_codes {-0.8 code_negative 0 code_zero 0.8 code_positive}
}

proc plots::fail {message} {
    return -level 2 -code error -errorcode {PLOTS} "plots: $message"
}

proc plots::read_columns {path columns minimum} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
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
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail "$path line $line_number has [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "$path line $line_number: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < $minimum} {
        fail "$path holds [llength $rows] lines of data, expected at least $minimum"
    }
    return $rows
}

proc plots::write_rows {rows} {
    lassign [file tempfile path] channel
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc plots::gnuplot {program} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    exec gnuplot << $program
}

proc plots::header {output title} {
    variable size
    return "set terminal pngcairo size $size font 'sans,10'
set output '$output'
set title '$title'
set grid
"
}

# plots

proc plots::spectrum_plot {folder output} {
    variable fs
    variable band
    variable record

    set codes [spectrum::read_codes [file join $folder codes_tt.txt] $record]
    set result [spectrum::analyse $codes $fs $band]
    set signal [dict get $result signal_power]
    set rows {}
    set bin 0
    foreach power [spectrum::powers $codes] {
        if {$bin > 0} {
            lappend rows [list [expr {$bin * $fs / $record}] [expr {10.0 * log10(max($power, 1e-30) / $signal)}]]
        }
        incr bin
    }
    set data [write_rows $rows]
    set title [format "model at tt: SNDR %.1f dB, SFDR %.1f dB in %g kHz" \
        [dict get $result sndr_db] [dict get $result sfdr_db] [expr {$band / 1e3}]]
    try {
        gnuplot "[header $output $title]
set logscale x
set format x '%.0s%c'
set xrange \[[expr {$fs / $record}]:[expr {$fs / 2}]\]
set yrange \[-160:10\]
set xlabel 'frequency (Hz)'
set ylabel 'power of a bin, relative to the tone (dB)'
set arrow from $band, graph 0 to $band, graph 1 nohead dashtype 2
plot '$data' using 1:2 with lines lw 1 notitle
"
    } finally {
        file delete $data
    }
}

proc plots::level_plot {folder output} {
    set rows [lsort -real -index 0 [read_columns [file join $folder sndr_level.txt] 2 3]]
    set data [write_rows $rows]
    try {
        gnuplot "[header $output {model at tt: SNDR against input level}]
set xlabel 'input level (dBFS)'
set ylabel 'SNDR (dB)'
plot '$data' using 1:2 with linespoints pt 7 ps 0.6 notitle
"
    } finally {
        file delete $data
    }
}

proc plots::loop_rows {point} {
    variable number
    variable loop_codes
    set path [file join $point command.log]
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach {input name} $loop_codes {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![regexp $number $value]} {
            fail "$path prints no $name"
        }
        lappend rows [list $input $value]
    }
    return $rows
}

proc plots::transfer_plot {folder output point} {
    set model [write_rows [lsort -real -index 0 [read_columns [file join $folder dc_model.txt] 2 3]]]
    if {$point eq ""} {
        set rows [read_columns [file join $folder dc_transistors.txt] 2 2]
    } else {
        set rows [loop_rows $point]
    }
    set transistors [write_rows [lsort -real -index 0 $rows]]
    try {
        gnuplot "[header $output {DC transfer at tt}]
set xlabel 'DC input (fraction of full scale)'
set ylabel 'mean code'
set key top left
plot '$model' using 1:2 with lines lw 2 title 'model', \\
     '$transistors' using 1:2 with points pt 7 ps 1.2 title 'transistors'
"
    } finally {
        file delete $model $transistors
    }
}

proc plots::main {argv} {
    variable inputs
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        fail "usage: tclsh tcl/plots.tcl DATA_FOLDER OUTPUT_FOLDER ?LOOP_POINT_FOLDER?"
    }
    lassign $argv folder output point
    if {$point eq ""} {
        lappend inputs dc_transistors.txt
    }
    foreach name $inputs {
        if {![file isfile [file join $folder $name]]} {
            fail "[file join $folder $name] is missing"
        }
    }
    file mkdir $output
    spectrum_plot $folder [file join $output spectrum_tt.png]
    level_plot $folder [file join $output sndr_level.png]
    transfer_plot $folder [file join $output dc_transfer.png] $point
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
