#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

set tcycle 62.5e-9
set nominal_fs 2.75
set levels {positive 0.8 zero 0 negative -0.8}
set windows [measure::run_windows]
set prefix_cycles [dict get $windows prefix]

proc fail_run {message} {
    puts stderr "loop: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# input waveforms as pwl point lists, full scale 0.4 V differential about 0.6 V
proc input_pwl {levels tcycle} {
    set points_p {}
    set points_n {}
    set previous ""
    foreach {cycle level} $levels {
        set time [expr {($cycle + 0.5) * $tcycle}]
        if {$previous ne ""} {
            if {$time > [lindex $points_p end-1]} {
                lappend points_p [expr {$time}] [expr {0.6 + 0.2 * $previous}]
                lappend points_n [expr {$time}] [expr {0.6 - 0.2 * $previous}]
            }
            set time [expr {$time + 10e-9}]
        }
        lappend points_p $time [expr {0.6 + 0.2 * $level}]
        lappend points_n $time [expr {0.6 - 0.2 * $level}]
        set previous $level
    }
    list [join $points_p " "] [join $points_n " "]
}

proc write_sources {deck state} {
    global tcycle
    if {$state eq ""} {
        # the supply ramps up with en low, so every latch starts from reset
        puts $deck "vsupply vdd 0 pwl(0 0 5n {vdd})"
        puts $deck "venable enable_source 0 pwl(0 0 {0.25*tcycle} 0 {0.25*tcycle+1n} {vdd})"
    } else {
        puts $deck "vsupply vdd 0 {vdd}"
        puts $deck "venable enable_source 0 {vdd}"
        puts $deck ".include $state"
    }
}

proc write_header {deck title levels options} {
    global root tcycle
    lassign [input_pwl $levels $tcycle] input_p input_n
    puts $deck "* $title"
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    puts $deck ".include [file join $root spice marvix.spice]"
    puts $deck ".param tcycle=$tcycle"
    puts $deck "vinput_p input_p 0 pwl(0 [lindex $input_p 1] $input_p)"
    puts $deck "vinput_n input_n 0 pwl(0 [lindex $input_n 1] $input_n)"
    puts $deck ".include [file join $root benches loop.cir]"
    if {$options ne ""} {
        puts $deck ".options $options"
    }
}

# a run from power-up, or from the state that a prefix run saved
proc write_deck {folder cycles levels tmax options {state ""}} {
    global tcycle
    file mkdir $folder
    set saves {}
    foreach half {a b} {
        for {set bit 0} {$bit < 9} {incr bit} {
            lappend saves v($half$bit)
        }
    }
    lappend saves v(chop)
    # the last cycle's span runs half a period past its mid-cycle sample, and the power reads it
    set stop [expr {($cycles + 0.6) * $tcycle}]
    set deck [open [file join $folder run.sp] w]
    write_header $deck "marvix loop run, $cycles cycles" $levels $options
    write_sources $deck $state
    puts $deck ".control"
    puts $deck "save [join $saves] v(xm.ccop) v(xm.ccon) i(vsupply)"
    # from power-up the rings give no reliable operating point, so the run starts from the ramp; a
    # continued run starts from an operating point with every node held at its saved voltage, so
    # the devices' internal nodes agree with the saved state
    puts $deck "tran $tcycle $stop 0 $tmax[expr {$state eq "" ? " uic" : ""}]"
    puts $deck "rusage all"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "wrdata wave.txt i(vsupply) v(xm.ccop) v(xm.ccon)"
    puts $deck "wrdata digital.txt [join $saves]"
    puts $deck "quit"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# power-up at zero input; only the last time point is kept, with every node
proc write_prefix_deck {folder cycles tmax options} {
    global tcycle
    file mkdir $folder
    set stop [expr {$cycles * $tcycle}]
    set deck [open [file join $folder run.sp] w]
    write_header $deck "marvix loop prefix, $cycles cycles" {0 0} $options
    write_sources $deck ""
    puts $deck ".control"
    puts $deck "tran $tcycle $stop [expr {$stop - 0.01 * $tcycle}] $tmax uic"
    puts $deck "rusage all"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "wrdata state.txt all"
    puts $deck "quit"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# the prefix's last time point as initial conditions; device-internal nodes and branch currents
# follow from the operating point, and source nodes are held by their sources
proc write_state {folder} {
    set channel [open [file join $folder state.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        fail_run "$folder: state.txt has no time point"
    }
    set names [lindex $lines 0]
    set values [lindex $lines end]
    if {[llength $names] != [llength $values]} {
        fail_run "$folder: state.txt has [llength $names] names and [llength $values] values"
    }
    set held {time vdd clock_source enable_source input_p input_n}
    set conditions {}
    foreach name $names value $values {
        if {[string first "#" $name] >= 0 || $name in $held} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            fail_run "$folder: node $name has no voltage in state.txt: '$value'"
        }
        lappend conditions ".ic v($name)=$value"
    }
    foreach node {xm.topp xm.topn xm.vbp xm.ccop xm.ccon a0 b0 chop} {
        if {$node ni $names} {
            fail_run "$folder: state.txt holds no voltage for $node"
        }
    }
    set path [file join $folder state.ic]
    set channel [open $path w]
    puts $channel [join $conditions \n]
    close $channel
    return $path
}

# fH of an SRO on the real bias at this corner, for the end-of-range count
proc write_fh_deck {folder} {
    file mkdir $folder
    set deck [open [file join $folder run.sp] w]
    puts $deck "* sro high frequency at the loop's corner"
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    puts $deck "vsupply vdd 0 pwl(0 0 5n {vdd})"
    puts $deck "ireference vdd iref 5u"
    puts $deck "venable enable_source 0 pwl(0 0 15n 0 16n {vdd})"
    puts $deck "renable enable_source en 1k"
    puts $deck "xbias iref en vbp vbn vbc vdd 0 bias"
    puts $deck "vcontrol control_source 0 pwl(0 0 5n {vdd})"
    puts $deck "xdrive ctl control_source vdd 0 sg13g2_buf_4"
    set taps {}
    for {set tap 0} {$tap < 9} {incr tap} {
        lappend taps ph$tap
        puts $deck "xload$tap q$tap 0 ph$tap vdd vdd 0 sg13g2_dfrbpq_1"
    }
    puts $deck "xsro ctl [join $taps] vbn vbc en vdd 0 sro"
    puts $deck ".control"
    puts $deck "save v(ph0) v(vdd)"
    puts $deck "tran 0.2n 3u 0 0.25n uic"
    puts $deck "meas tran supply avg v(vdd) from=1u to=3u"
    puts $deck "let half = supply / 2"
    puts $deck "meas tran tfirst when v(ph0)=\$&half rise=1 td=1.5u"
    puts $deck "meas tran tlast when v(ph0)=\$&half rise=7 td=1.5u"
    puts $deck "let fh_mhz = 6 / (tlast - tfirst) / 1e6"
    puts $deck "echo \"fh_mhz = \$&fh_mhz\""
    puts $deck "quit"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

proc read_fh {folder} {
    set log [read_file [file join $folder run.log]]
    if {![regexp -line {^fh_mhz = ([0-9.eE+-]+)$} $log -> fh]} {
        fail_run "$folder: the SRO run printed no fH"
    }
    return $fh
}

proc start_run {folder} {
    file delete [file join $folder done]
    exec sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1; echo \$? > done" &
}

# A run that stops on 'Timestep too small' is made again from its start with the fallback
# options, once. The stop is a Newton failure at a flip-flop event, which repeats at the same step
# settings but not at others.
proc wait_runs {folders} {
    global fallback restarted
    set waiting $folders
    while {[llength $waiting]} {
        after 5000
        set still {}
        foreach folder $waiting {
            if {![file exists [file join $folder done]]} {
                lappend still $folder
                continue
            }
            set log [read_file [file join $folder run.log]]
            if {$fallback ne "" && $folder ni $restarted && [string match "*Timestep too small*" $log]} {
                file rename -force [file join $folder run.log] [file join $folder stopped.log]
                set deck [read_file [file join $folder run.sp]]
                if {![regsub -line {^\.options .*$} $deck ".options $fallback" deck]} {
                    fail_run "$folder: the deck has no options line to replace"
                }
                set channel [open [file join $folder run.sp] w]
                puts -nonewline $channel $deck
                close $channel
                puts stderr "loop: $folder stopped, made again with '$fallback'"
                lappend restarted $folder
                start_run $folder
                lappend still $folder
            }
        }
        set waiting $still
    }
}

# runs is a list of {folder tables}: the tables that each run must write
proc run_all {runs} {
    foreach run $runs {
        start_run [lindex $run 0]
    }
    wait_runs [lmap run $runs {lindex $run 0}]
    foreach run $runs {
        check_log {*}$run
    }
}

proc check_log {folder {tables {digital.txt wave.txt}}} {
    set log [read_file [file join $folder run.log]]
    foreach pattern {{Timestep too small} {[Ee]rror} {singular matrix} {simulation interrupted}} {
        if {[regexp -line "^.*$pattern.*$" $log line]} {
            fail_run "$folder: $line"
        }
    }
    foreach table $tables {
        if {![file exists [file join $folder $table]]} {
            fail_run "$folder: ngspice wrote no $table"
        }
    }
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice's own counts, per clock cycle
proc cost {folder cycles} {
    set log [read_file [file join $folder run.log]]
    set figures {}
    foreach {name pattern} {
        cpu_s {Total analysis time \(seconds\) = ([0-9.eE+-]+)}
        timepoints {Transient timepoints = ([0-9]+)}
        iterations {Transient iterations = ([0-9]+)}
        load_s {Transient load time = ([0-9.eE+-]+)}
    } {
        if {![regexp $pattern $log -> value]} {
            fail_run "$folder: no '$name' in the ngspice log"
        }
        dict set figures ${name}_per_cycle [expr {$value / double($cycles)}]
    }
    return $figures
}

proc column_names {} {
    set a {}
    set b {}
    for {set bit 0} {$bit < 9} {incr bit} {
        lappend a a$bit
        lappend b b$bit
    }
    list $a $b
}

proc print_figures {figures {prefix ""}} {
    dict for {name value} $figures {
        puts [format "%s%s = %.6g" $prefix $name $value]
    }
}

# the cycle table: every saved node sampled in the middle of each cycle
proc write_cycle_table {folder vdd cycles} {
    global tcycle
    lassign [column_names] a b
    set names [concat $a $b chop]
    set columns {}
    foreach name $names {
        lappend columns v($name)
    }
    set table [measure::read_table [file join $folder digital.txt] [concat time $columns]]
    set times {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend times [expr {($cycle + 1) * $tcycle}]
    }
    set samples [measure::sample_cycles $table time $columns $times]
    set channel [open [file join $folder cycles.txt] w]
    puts $channel [join [concat time $names]]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set row [list [lindex $times $cycle]]
        foreach column $columns {
            lappend row [lindex [dict get $samples $column] $cycle]
        }
        puts $channel [join $row]
    }
    close $channel
}

proc point_figures {directory vdd startup} {
    global nominal_fs windows
    set records {}
    foreach name [measure::run_names $startup] {
        set folder [file join $directory run_$name]
        write_cycle_table $folder $vdd [measure::run_cycles $windows $name]
        dict set records $name [list [file join $folder cycles.txt] [file join $folder wave.txt]]
    }
    lassign [column_names] a b
    measure::run_bench_figures $records -vdd $vdd -nominal $nominal_fs -a $a -b $b -chop chop \
        -current i(vsupply) -cco_p v(xm.ccop) -cco_n v(xm.ccon) -startup $startup
}

proc cycle_codes {folder vdd cycles} {
    write_cycle_table $folder $vdd $cycles
    lassign [column_names] a b
    set table [measure::read_table [file join $folder cycles.txt] [concat time $a $b chop]]
    measure::codes [measure::cycle_counts $table $a $b chop [expr {$vdd / 2.0}]]
}

# end runs at the count that fH allows, from cycle 48 after en
proc saturated_run {folder run vdd end_count} {
    global windows
    lassign [column_names] a b
    set table [measure::read_table [file join $folder cycles.txt] [concat time $a $b chop]]
    set counts [measure::cycle_counts $table $a $b chop [expr {$vdd / 2.0}]]
    set from [expr {max(0, [dict get $windows end_run_from] - [measure::run_offset $windows $run])}]
    measure::end_run_cycles $counts $from $end_count
}

proc level_figures {folder vdd cycles} {
    measure::window_mean [cycle_codes $folder $vdd $cycles] [expr {$cycles - 128}] 128
}

set corner [env_or SIGNOFF_CORNER tt]
set seed [env_or SIGNOFF_SEED ""]
# typical (CI), levels or step; make loop-typ, loop-corner, levels-typ and step-study set it
set mode [env_or MARVIX_LOOP typical]
if {($corner ne "tt" || $seed ne "") && [env_or MARVIX_POINTS typical] ne "all"} {
    fail_run "corner and mismatch points of the loop run outside CI, by make loop-corner (corner $corner, seed '$seed')"
}

set vdd [env_or SIGNOFF_VDD 1.2]
set tmax [env_or MARVIX_TMAX 0.25n]
set options [env_or MARVIX_OPTIONS "reltol=1e-4"]
set fallback [env_or MARVIX_FALLBACK "reltol=1e-4 trtol=5"]
set restarted {}
set directory [env_or SIGNOFF_DIR [pwd]]
set folders {}

switch -- $mode {
    typical {
        # nominal points carry the start-up run; seeded points read the levels alone
        set startup [expr {$seed eq ""}]
        set tables {digital.txt wave.txt}
        set fh_folder [file join $directory sro_fh]
        write_fh_deck $fh_folder
        start_run $fh_folder
        set running [list $fh_folder]
        if {$startup} {
            set folder [file join $directory run_startup]
            write_deck $folder [measure::run_cycles $windows startup] {0 0.8} $tmax $options
            start_run $folder
            lappend running $folder
        }

        # the level runs continue from the prefix's state, side by side
        set prefix_folder [file join $directory prefix]
        write_prefix_deck $prefix_folder $prefix_cycles $tmax $options
        start_run $prefix_folder
        wait_runs [list $prefix_folder]
        check_log $prefix_folder state.txt
        set state [write_state $prefix_folder]
        foreach {name level} $levels {
            set folder [file join $directory run_$name]
            write_deck $folder [measure::run_cycles $windows $name] [list 0 0 0 $level] $tmax $options $state
            start_run $folder
            lappend running $folder
        }
        wait_runs $running
        check_log $fh_folder {}
        foreach name [measure::run_names $startup] {
            check_log [file join $directory run_$name] $tables
        }

        print_figures [point_figures $directory $vdd $startup]
        set fh [read_fh $fh_folder]
        set end_count [expr {int(floor(18.0 * $fh * 1e6 * $tcycle))}]
        puts [format "sro_fh_mhz = %.6g" $fh]
        puts "end_count = $end_count"
        set longest 0
        print_figures [cost $prefix_folder $prefix_cycles] "prefix_"
        foreach name [measure::run_names $startup] {
            set folder [file join $directory run_$name]
            set longest [expr {max($longest, [saturated_run $folder $name $vdd $end_count])}]
            print_figures [cost $folder [measure::run_cycles $windows $name]] "${name}_"
        }
        puts "end_run_saturated_cycles = $longest"
        puts "restarted_runs = [llength $restarted]"
    }
    levels {
        set tables {digital.txt wave.txt}
        foreach {name level} $levels {
            write_deck [file join $directory level_$name] 160 [list 0 $level] $tmax $options
            lappend folders [list [file join $directory level_$name] $tables]
        }
        run_all $folders
        foreach {name level} $levels {
            set folder [file join $directory level_$name]
            print_figures [level_figures $folder $vdd 160] "${name}_level_"
            print_figures [cost $folder 160] "${name}_level_"
        }
    }
    step {
        # short runs at fixed input: a 0.1 ns ceiling as the reference, then each candidate, with
        # no fallback, since each run stands for its own setting
        set fallback ""
        set cycles [env_or MARVIX_STEP_CYCLES 40]
        set candidates [env_or MARVIX_STEP_CANDIDATES {{0.1n reltol=1e-4} {0.25n reltol=1e-4} {0.25n {reltol=1e-4 trtol=20 klu}}}]
        set index 0
        foreach candidate $candidates {
            lassign $candidate ceiling extra
            write_deck [file join $directory step_$index] $cycles {0 0.8} $ceiling $extra
            lappend folders [list [file join $directory step_$index] {digital.txt wave.txt}]
            incr index
        }
        run_all $folders
        set index 0
        foreach candidate $candidates run $folders {
            set folder [lindex $run 0]
            set codes [cycle_codes $folder $vdd $cycles]
            set mean [measure::window_mean $codes 16 [expr {$cycles - 16}]]
            puts "step_$index: ceiling [lindex $candidate 0] options '[lindex $candidate 1]'"
            print_figures $mean "step_${index}_"
            print_figures [cost $folder $cycles] "step_${index}_"
            incr index
        }
    }
    default {
        fail_run "unknown MARVIX_LOOP '$mode'"
    }
}
