package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl datasheet.tcl]
set cases [file join $here cases datasheet]
file delete -force $cases
file mkdir $cases

# helpers

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_back {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# the cells of one list-table line, joined by bars
proc table_lines {text} {
    set lines {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            if {[llength $current]} {
                lappend lines [join $current " | "]
            }
            set current [list $cell]
        } elseif {[regexp {^     - (.*)$} $line -> cell] && [llength $current]} {
            lappend current $cell
        } elseif {[llength $current]} {
            lappend lines [join $current " | "]
            set current {}
        }
    }
    return $lines
}

# a small configuration and its run: gain has a figure at both corners, drift at one sample of
# two, sndr none, and the rows come from the included limits and from the configuration itself
set limits [write_file [file join $cases limits.toml] {kind = "models"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "slow"
process = "ss"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 10
max = 20
unit = "dB"
about = "loop gain"

[[spec]]
name = "drift"
figure = "loop.drift_pct"
max = 1
samples = 2
corners = ["tt"]
reason = "one corner is enough here"
unit = "%"
about = "drift with mismatch"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 68
unit = "dB"
about = "tone in band (model)"
}]

set config [write_file [file join $cases config.toml] "include = \"$limits\"

\[\[bench\]\]
name = \"noise\"
deck = \"benches/noise.sp\"

# a project row
\[\[spec\]\]
name = \"noise\"
figure = \"noise.vn_uvrms\"
max = 60
unit = \"uVrms\"
about = \"input noise, estimated from .noise\"
"]

proc write_run {folder {values ""} {table ""}} {
    if {$values eq ""} {
        set values "row,where,value,unit,netlist
gain,tt,12.5,dB,schematic
gain,slow,21,dB,schematic
drift,tt sample 2,-0.25,%,schematic
noise,tt,48.25,uVrms,schematic
noise,slow,61,uVrms,schematic
"
    }
    if {$table eq ""} {
        set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop gain | at least 10, at most 20 | 21 | dB | slow | 12.5 | 21 | missed on the schematic |
| drift with mismatch | at most 1 | -0.25 | % | tt sample 2 | -0.25 | -0.25 | met on the schematic |
| tone in band (model) | at least 68 |  | dB |  |  |  | not measured |
| input noise, estimated from .noise | at most 60 | 61 | uVrms | slow | 48.25 | 61 | missed on the schematic |
"
    }
    write_file [file join $folder spec values.csv] $values
    write_file [file join $folder spec table.md] $table
    write_file [file join $folder spec loop tt cells.spice] "* The cells of bench loop\n* dac, extracted by Magic\n"
    write_file [file join $folder spec loop tt command.log] "code_positive = 2.5\ncode_zero = 0.01\nspan_fs = 1.5\n"
    write_file [file join $folder spec noise tt cells.spice] "* The cells of bench noise\n* rin\n"
    write_file [file join $folder spec noise tt post.log] "budget_cco_p_uvrms = 38.92\nbudget_rin_uvrms = 8.949\n"
    write_file [file join $folder spec model slow command.log] \
        "budget_cco_p_uvrms = 41.3\nbudget_cco_p_cost_db = 0.406\nbudget_total_uvrms = 105.7\n"
    return $folder
}

set sheet_text "Title\n=====\n\nResults\n-------\n\n$datasheet::begin\nold table\n$datasheet::end\n\nPlots\n-----\n"

proc generate {folder} {
    set sheet [write_file [file join $::cases sheet.rst] $::sheet_text]
    datasheet::main [list $sheet $::config $folder run1]
    read_back $sheet
}

set good [write_run [file join $cases good]]
set generated [generate $good]
set lines [table_lines $generated]

# tables

test datasheet-figures {figures, limits and margins at each point} -body {
    lsearch -all -inline -regexp $lines {^``gain`` \| (tt|slow) \|}
} -result [list \
    {``gain`` | tt | at least 10, at most 20 dB | 12.5 | 2.5 | schematic with the extracted dac | run1} \
    {``gain`` | slow | at least 10, at most 20 dB | 21 | -1 | schematic | run1}]

test datasheet-missing-sample {a sample without a figure is printed as not run} -body {
    lsearch -all -inline -regexp $lines {^``drift`` \| tt sample}
} -result [list \
    "``drift`` | tt sample 1 | at most 1 % | not run | \u2013 | \u2013 | run1" \
    {``drift`` | tt sample 2 | at most 1 % | -0.25 | 1.25 | schematic | run1}]

test datasheet-not-run {a row without any figure is printed as not run at each corner, from the model} -body {
    lsearch -all -inline -regexp $lines {^``sndr`` \| (tt|slow) \|}
} -result [list \
    "``sndr`` | tt | at least 68 dB | not run | \u2013 | model | \u2013" \
    "``sndr`` | slow | at least 68 dB | not run | \u2013 | model | \u2013"]

test datasheet-estimate {a noise figure says that it is an estimate} -body {
    lsearch -all -inline $lines {``noise`` | tt*}
} -result [list {``noise`` | tt | at most 60 uVrms | 48.25 | 11.75 | schematic, estimate | run1}]

test datasheet-project-rows {rows of the configuration itself go in the block table} -body {
    set start [string first "Block rows of the project" $generated]
    set end [string first "Row definitions" $generated]
    list [expr {[string first "``noise``" [string range $generated $start $end]] > 0}] \
        [expr {[string first "``gain``" [string range $generated $start $end]] > 0}]
} -result {1 0}

test datasheet-verdicts {the verdicts are taken from the run's table} -body {
    lsearch -all -inline $lines {``gain`` | loop*}
} -result [list {``gain`` | loop gain | missed on the schematic | run1}]

test datasheet-loop {the loop table reads each point's printed figures} -body {
    lsearch -all -inline $lines {tt nominal*}
} -result [list "tt nominal | 2.5 | 0.01 | \u2013 | 1.5 | \u2013 | \u2013 | \u2013 | \u2013 | \u2013 | \u2013 | \u2013 | \u2013 | run1"]

test datasheet-budget {the budget reads each nominal corner's noise and model figures} -body {
    list [lsearch -all -inline $lines {CCO_P phase diffusion*}] [lsearch -all -inline $lines {Rin thermal*}] \
        [lsearch -all -inline $lines {every term on*}]
} -result [list [list "CCO_P phase diffusion | 38.9 | \u2013 | \u2013 | 41.3 | \u2013 | 0.41 | run1"] \
    [list "Rin thermal | 8.9 | \u2013 | \u2013 | \u2013 | \u2013 | \u2013 | run1"] \
    [list "every term on | \u2013 | \u2013 | \u2013 | 105.7 | \u2013 | \u2013 | run1"]]

test datasheet-splice {text outside the generated block is kept, and the old table is gone} -body {
    list [string match "Title\n=====\n\nResults\n-------\n\n$datasheet::begin\n*" $generated] \
        [string match "*$datasheet::end\n\nPlots\n-----\n" $generated] \
        [string first "old table" $generated]
} -result {1 1 -1}

test datasheet-extracted {a point whose netlist holds an extracted cell says so} -body {
    set row [dict create name gain figure loop.gain_db about "" reason ""]
    list [datasheet::source $row [dict create folder $good] tt schematic] \
        [datasheet::source $row [dict create folder $good] slow schematic] \
        [datasheet::source $row [dict create folder $good] tt layout]
} -result {{schematic with the extracted dac} schematic {extracted layout}}

# runs that must fail

test datasheet-missing-run {a missing run folder fails} -body {
    generate [file join $cases absent]
} -returnCodes error -match glob -result {*cannot read*table.md*}

test datasheet-garbled-value {a value that is not a number fails} -body {
    generate [write_run [file join $cases garbled] "row,where,value,unit,netlist\ngain,tt,1.2.3,dB,schematic\n"]
} -returnCodes error -match glob -result {*line 2*not a number*}

test datasheet-short-line {a values line with a field missing fails} -body {
    generate [write_run [file join $cases short] "row,where,value,unit,netlist\ngain,tt,12.5,dB\n"]
} -returnCodes error -match glob -result {*line 2 has 4 fields*}

test datasheet-missing-verdict {a row missing from the run's table fails} -body {
    generate [write_run [file join $cases stale] "" "| Row | Limit | Status |\n|---|---|---|\n| loop gain | at least 10 | met |\n"]
} -returnCodes error -match glob -result {*no row "drift with mismatch"*}

test datasheet-no-markers {a datasheet without the generated block fails} -body {
    set sheet [write_file [file join $cases bare.rst] "Title\n=====\n"]
    datasheet::main [list $sheet $config $good run1]
} -returnCodes error -match glob -result {*no generated block*}

test datasheet-unreadable-config {a configuration line that cannot be read fails} -body {
    set bad [write_file [file join $cases bad.toml] "\[\[spec\]\]\nname = \"x\"\nfigure = loop.x\n"]
    datasheet::main [list [file join $cases sheet.rst] $bad $good run1]
} -returnCodes error -match glob -result {*cannot read value*}

cleanupTests
