#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl slots.tcl]
source [file join $root tcl model_run.tcl]

set tcycle 62.5e-9
set nominal_fs 2.75
set windows [measure::run_windows]
set careful_cycles 16

# A segment that stops is made again from the same state with the next setting; the next segment
# goes back to the first.
set settings {
    {reltol=1e-4 trtol=20 klu}
    {reltol=1e-4 trtol=18 klu}
    {reltol=1e-4 klu}
    {reltol=1e-4 trtol=1 klu}
}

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

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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

proc tap_nodes {ring} {
    set nodes {}
    for {set stage 1} {$stage <= 9} {incr stage} {
        lappend nodes xm.xcco$ring.a$stage xm.xcco$ring.b$stage
    }
    return $nodes
}

# input as pwl points in deck time; levels are run cycle and level pairs, full scale 0.4 V
# differential about 0.6 V, and each change starts at that cycle's clock edge with a 10 ns ramp
proc input_pwl {levels start} {
    global tcycle
    set points {}
    set previous ""
    foreach {cycle level} $levels {
        set time [expr {($cycle + 0.5) * $tcycle}]
        if {$previous ne ""} {
            if {$time > [lindex $points end-1]} {
                lappend points $time $previous
            }
            set time [expr {$time + 10e-9}]
        }
        if {[llength $points] == 0 || $time > [lindex $points end-1]} {
            lappend points $time $level
        }
        set previous $level
    }

    # the level at the segment's start, then the later points
    set value [lindex $points 1]
    foreach {time level} $points {
        if {$time > $start} {
            break
        }
        set value $level
    }
    foreach {time level} $points {
        if {$time > $start} {
            break
        }
        set left_time $time
        set left_level $level
    }
    set deck [list 0 $value]
    foreach {time level} $points {
        if {$time > $start} {
            if {[info exists left_time] && [llength $deck] == 2 && $level != $left_level} {
                lset deck 1 [expr {$left_level + ($level - $left_level) * ($start - $left_time) / ($time - $left_time)}]
            }
            lappend deck [expr {$time - $start}] $level
        }
    }
    set points_p {}
    set points_n {}
    foreach {time level} $deck {
        lappend points_p $time [expr {0.6 + 0.2 * $level}]
        lappend points_n $time [expr {0.6 - 0.2 * $level}]
    }
    list $points_p $points_n
}

# segments of a run in run time: boundaries fall a quarter period after a cycle starts, while
# the clock is low, and the last segment runs tail periods past the last cycle's start
proc segment_spans {first_start cycles tail segment_cycles} {
    global tcycle
    set stop [expr {($cycles + $tail) * $tcycle}]
    set spans {}
    set start $first_start
    set boundary [expr {$segment_cycles + 0.25}]
    while {($boundary + 4) * $tcycle < $stop} {
        if {$boundary * $tcycle > $start} {
            lappend spans [list $start [expr {$boundary * $tcycle}]]
            set start [expr {$boundary * $tcycle}]
        }
        set boundary [expr {$boundary + $segment_cycles}]
    }
    lappend spans [list $start $stop]
    return $spans
}

proc write_segment {folder run index span setting state} {
    global root tcycle careful_cycles
    lassign $span start stop
    set powered [expr {$state eq ""}]
    set careful [expr {$::corner eq "fast" || ([dict get $run origin] eq "power" && $start < $careful_cycles * $tcycle)}]
    set ceiling [expr {$careful ? "0.15n" : "0.25n"}]
    if {[dict exists $run ceiling]} {
        set ceiling [dict get $run ceiling]
    }
    lassign [input_pwl [dict get $run levels] $start] input_p input_n
    set clock_delay [expr {fmod(fmod(0.5 * $tcycle - $start, $tcycle) + $tcycle, $tcycle)}]
    lassign [column_names] a b
    set digital [lmap name [concat $a $b chop] {string cat v( $name )}]
    set taps [lmap node [concat [tap_nodes p] [tap_nodes n]] {string cat v( $node )}]

    set deck [open [file join $folder run.sp] w]
    puts $deck "* marvix loop [dict get $run name], segment $index, [format %.4g [expr {$start / $tcycle}]] to [format %.4g [expr {$stop / $tcycle}]] cycles"
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    puts $deck ".include [file join $root spice marvix.spice]"
    puts $deck ".param tcycle=$tcycle clock_delay=$clock_delay"
    puts $deck "vinput_p input_p 0 pwl([join $input_p])"
    puts $deck "vinput_n input_n 0 pwl([join $input_n])"
    puts $deck ".include [file join $root benches loop.cir]"
    puts $deck ".options $setting"
    if {$powered} {
        # the supply ramps up with en low, so every latch starts from reset
        puts $deck "vsupply vdd 0 pwl(0 0 5n {vdd})"
        puts $deck "venable enable_source 0 pwl(0 0 {0.25*tcycle} 0 {0.25*tcycle+1n} {vdd})"
    } else {
        puts $deck "vsupply vdd 0 {vdd}"
        puts $deck "venable enable_source 0 {vdd}"
        puts $deck ".include $state"
    }
    puts $deck ".control"
    # from power-up the rings give no operating point, so the run starts from the ramp; a
    # continued segment starts from an operating point with every node held at its saved voltage
    # the step divides the segment, so that linearize keeps its last time point
    puts $deck "tran [expr {($stop - $start) / 8.0}] [expr {$stop - $start}] 0 $ceiling[expr {$powered ? " uic" : ""}]"
    puts $deck "rusage all"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "wrdata digital.txt [join $digital]"
    puts $deck "wrdata wave.txt i(vsupply) v(xm.ccop) v(xm.ccon)"
    puts $deck "wrdata taps.txt [join $taps]"
    puts $deck "linearize"
    puts $deck "wrdata state.txt all"
    puts $deck "quit"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    return $ceiling
}

# the segment's last time point as initial conditions; device-internal nodes and branch currents
# follow from the operating point, and source nodes are held by their sources
proc write_state {folder} {
    set lines [split [string trim [read_file [file join $folder state.txt]]] \n]
    if {[llength $lines] < 2} {
        error "state.txt has no time point"
    }
    set names [lindex $lines 0]
    set values [lindex $lines end]
    if {[llength $names] != [llength $values]} {
        error "state.txt has [llength $names] names and [llength $values] values"
    }
    set held {time vdd clock_source enable_source input_p input_n}
    set conditions {}
    foreach name $names value $values {
        if {[string first "#" $name] >= 0 || $name in $held} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            error "node $name has no voltage in state.txt: '$value'"
        }
        lappend conditions ".ic v($name)=$value"
    }
    foreach node {xm.topp xm.topn xm.vbp xm.ccop xm.ccon a0 b0 chop} {
        if {$node ni $names} {
            error "state.txt holds no voltage for $node"
        }
    }
    set path [file join $folder state.ic]
    write_file $path [join $conditions \n]\n
    return $path
}

# a job of another program in a slot of the loop, such as the model's characterisation; it writes
# its own files in its folder
proc start_command {folder command} {
    foreach file {done run.log cpu.txt} {
        file delete [file join $folder $file]
    }
    exec bash -c "cd [list $folder] && { time -p $command > run.log 2>&1 ; } 2> cpu.txt; echo \$? > done" &
}

proc start_ngspice {folder} {
    foreach file {done digital.txt wave.txt taps.txt state.txt cpu.txt} {
        file delete [file join $folder $file]
    }
    exec bash -c "cd [list $folder] && { time -p ngspice -b run.sp > run.log 2>&1 ; } 2> cpu.txt; echo \$? > done" &
}

# the machine's slots for ngspice runs (tcl/slots.tcl), one a core
set slot_folder [file join $root build slots]
if {[catch {slots::count} slot_count]} {
    fail_run $slot_count
}

# cycles still to run in a run, or to the end of the longest run that continues from it, plus the
# point's lead, so that the slots go to the longest remaining chain and a leading point ends early
proc run_priority {runs name lead} {
    global tcycle
    set run [dict get $runs $name]
    set remaining 0.0
    foreach span [lrange [dict get $run spans] [dict get $run segment] end] {
        lassign $span start stop
        set remaining [expr {$remaining + ($stop - $start) / $tcycle}]
    }
    set chain $remaining
    dict for {other next} $runs {
        if {[dict get $next origin] ne $name} {
            continue
        }
        set reach 0.0
        foreach span [lrange [dict get $run spans] [dict get $run segment] [dict get $next from]] {
            lassign $span start stop
            set reach [expr {$reach + ($stop - $start) / $tcycle}]
        }
        set length [expr {([lindex [dict get $next spans] end 1] - [lindex [dict get $next spans] 0 0]) / $tcycle}]
        set chain [expr {max($chain, $reach + $length)}]
    }
    format %.2f [expr {$chain + $lead}]
}

# what a finished segment left, or why it is not usable
proc segment_outcome {folder stop} {
    set log [read_file [file join $folder run.log]]
    foreach pattern {{Timestep too small} {[Ee]rror} {singular matrix} {simulation interrupted} {[Aa]borted}} {
        if {[regexp -line "^.*$pattern.*$" $log line]} {
            return [string trim $line]
        }
    }
    foreach table {digital.txt wave.txt taps.txt state.txt} {
        if {![file exists [file join $folder $table]]} {
            return "ngspice wrote no $table"
        }
    }
    set last [lindex [split [string trim [read_file [file join $folder state.txt]]] \n] end]
    if {abs([lindex $last 0] - $stop) > 1e-12} {
        return "the transient ended at [lindex $last 0] s, not at $stop s"
    }
    return ""
}

# ngspice's counts, and the CPU time of the shell's time
proc segment_cost {folder} {
    set log [read_file [file join $folder run.log]]
    set figures {}
    foreach {name pattern} {
        timepoints {Transient timepoints = ([0-9]+)}
        iterations {Transient iterations = ([0-9]+)}
    } {
        if {![regexp $pattern $log -> value]} {
            error "no '$name' in the ngspice log"
        }
        dict set figures $name $value
    }
    set times [read_file [file join $folder cpu.txt]]
    if {![regexp {user\s+([0-9.]+)} $times -> user] || ![regexp {sys\s+([0-9.]+)} $times -> system]} {
        error "no CPU time in cpu.txt"
    }
    dict set figures cpu_s [expr {$user + $system}]
    return $figures
}

proc cpu_only {folder} {
    set times [read_file [file join $folder cpu.txt]]
    if {[regexp {user\s+([0-9.]+)} $times -> user] && [regexp {sys\s+([0-9.]+)} $times -> system]} {
        return [expr {$user + $system}]
    }
    return 0.0
}

# the slot priority of a run: a single deck's own, or the chain's
proc priority_of {runs name lead} {
    if {[dict exists $runs $name priority]} {
        return [dict get $runs $name priority]
    }
    run_priority $runs $name $lead
}

# the state that a continuing run starts from, the one that its origin's segment from left;
# empty while that segment has not finished
proc origin_state {run pools} {
    set key [list [dict get $run origin] states [dict get $run from]]
    foreach pool $pools {
        if {[dict exists $pool {*}$key]} {
            return [dict get $pool {*}$key]
        }
    }
    return ""
}

# Runs go side by side, each a chain of segments, each segment in a slot. A run is a dict: name,
# cycles, levels, origin (power, or the name of the run whose last state it continues), tail,
# and optionally branch, the cycle of the origin's own whose state it continues instead; or a
# single deck already written: name, deck (its folder) and priority. lead raises the priority of
# every chain of the point.
proc run_all {directory runs {lead 0}} {
    global settings tcycle slot_folder slot_count
    set active {}
    set results {}
    foreach run $runs {
        set name [dict get $run name]
        if {[dict exists $run deck]} {
            dict set run origin power
            dict set run spans {{0.0 0.0}}
            dict set run segment 0
            dict set run running 0
            dict set run slot ""
            dict set active $name $run
            continue
        }
        dict set run folder [file join $directory run_$name]
        dict set run start [expr {[dict get $run origin] eq "power" ? 0.0 : 0.25 * $tcycle}]
        if {![dict exists $run settings]} {
            dict set run settings $settings
        }
        set length [expr {[dict exists $run segment_cycles] ? [dict get $run segment_cycles] : $::segment_cycles}]
        dict set run spans [segment_spans [dict get $run start] [dict get $run cycles] [dict get $run tail] $length]
        dict set run segment 0
        dict set run attempt 0
        dict set run state ""
        dict set run cost {cpu_s 0.0 timepoints 0 iterations 0}
        dict set run remade {}
        dict set run states {}
        dict set run running 0
        dict set run slot ""
        file mkdir [dict get $run folder]
        dict set active $name $run
    }

    # a continuing run starts from its origin's last segment, or from the segment that ends at
    # its branch cycle
    dict for {name run} $active {
        if {[dict get $run origin] eq "power"} {
            continue
        }
        if {![dict exists $run branch]} {
            dict set active $name from [expr {[llength [dict get $active [dict get $run origin] spans]] - 1}]
            continue
        }
        set at [expr {([dict get $run branch] + 0.25) * $tcycle}]
        set index 0
        foreach span [dict get $active [dict get $run origin] spans] {
            if {abs([lindex $span 1] - $at) < 1e-3 * $tcycle} {
                dict set active $name from $index
                break
            }
            incr index
        }
        if {![dict exists $active $name from]} {
            fail_run "$name: no segment of [dict get $run origin] ends at cycle [dict get $run branch]"
        }
    }

    # every run that can start says first that it waits, and points that start together see one
    # another's waits, before any run takes a slot
    dict for {name run} $active {
        if {[dict get $run origin] eq "power"} {
            slots::claim $slot_folder 0 "[file tail $directory]_$name" [priority_of $active $name $lead]
        }
    }
    after 2000

    set freed {}
    while {[dict size $active]} {
        set waiting 1
        dict for {name run} $active {
            set origin [dict get $run origin]
            if {![dict get $run running]} {
                if {$origin ne "power" && [origin_state $run [list $results $active]] eq ""} {
                    continue
                }
                if {[dict get $run slot] eq ""} {
                    set priority [priority_of [dict merge $results $active] $name $lead]
                    set slot [slots::claim $slot_folder $slot_count "[file tail $directory]_$name" $priority]
                    if {$slot eq ""} {
                        continue
                    }
                    dict set run slot $slot
                }
                if {[dict exists $run command]} {
                    start_command [dict get $run deck] [dict get $run command]
                    dict set run running 1
                    dict set active $name $run
                    set waiting 0
                    continue
                }
                if {[dict exists $run deck]} {
                    start_ngspice [dict get $run deck]
                    dict set run running 1
                    dict set active $name $run
                    set waiting 0
                    continue
                }
                if {$origin ne "power" && [dict get $run segment] == 0} {
                    dict set run state [origin_state $run [list $results $active]]
                }
                set index [dict get $run segment]
                set folder [file join [dict get $run folder] segment_$index]
                file mkdir $folder
                set span [lindex [dict get $run spans] $index]
                set setting [lindex [dict get $run settings] [dict get $run attempt]]
                write_segment $folder $run $index $span $setting [dict get $run state]
                start_ngspice $folder
                dict set run running 1
                dict set active $name $run
                set waiting 0
                continue
            }
            set index [dict get $run segment]
            if {[dict exists $run deck]} {
                set folder [dict get $run deck]
            } else {
                set folder [file join [dict get $run folder] segment_$index]
            }
            if {![file exists [file join $folder done]]} {
                continue
            }
            set waiting 0
            dict set run running 0
            lappend freed [dict get $run slot]
            dict set run slot ""
            if {[dict exists $run deck]} {
                dict incr run segment
                dict set results $name $run
                dict unset active $name
                continue
            }
            lassign [lindex [dict get $run spans] $index] start stop
            set outcome [segment_outcome $folder [expr {$stop - $start}]]
            if {$outcome ne ""} {
                set run_settings [dict get $run settings]
                set setting [lindex $run_settings [dict get $run attempt]]
                dict set run cost cpu_s [expr {[dict get $run cost cpu_s] + [cpu_only $folder]}]
                dict lappend run remade [list $index $setting $outcome]
                set attempt [expr {[dict get $run attempt] + 1}]
                set at [format %.4g [expr {$start / $tcycle}]]
                if {$attempt >= [llength $run_settings]} {
                    fail_run "$name segment $index, from cycle $at: stopped at every setting; last '$setting': $outcome"
                }
                # the stopped attempt's ngspice message goes to remade.txt, not to the output, since
                # signoff takes an ngspice message in a command's output for a failed run; the remade
                # segment is what the figures come from, and the counts are printed at the end
                set channel [open [file join $directory remade.txt] a]
                puts $channel "$name segment $index, from cycle $at, '$setting': $outcome"
                close $channel
                puts stderr "loop: $name segment $index, from cycle $at, did not finish at '$setting' (remade.txt); made again with '[lindex $run_settings $attempt]'"
                file rename -force [file join $folder run.log] [file join $folder stopped_$attempt.log]
                dict set run attempt $attempt
                dict set active $name $run
                continue
            }
            if {[catch {segment_cost $folder} cost]} {
                fail_run "$name segment $index: $cost"
            }
            foreach part {cpu_s timepoints iterations} {
                dict set run cost $part [expr {[dict get $run cost $part] + [dict get $cost $part]}]
            }
            if {[catch {write_state $folder} state]} {
                fail_run "$name segment $index: $state"
            }
            dict set run state $state
            dict set run states $index $state
            dict set run attempt 0
            dict incr run segment
            if {[dict get $run segment] >= [llength [dict get $run spans]]} {
                dict set results $name $run
                dict unset active $name
            } else {
                dict set active $name $run
            }
        }
        # the slots that segments have left go back only after every run of this point that is
        # ready has said that it waits, so that a run of lower priority elsewhere cannot take
        # them first
        if {[llength $freed]} {
            dict for {name run} $active {
                set origin [dict get $run origin]
                if {[dict get $run running] || [dict get $run slot] ne "" \
                        || ($origin ne "power" && [origin_state $run [list $results $active]] eq "")} {
                    continue
                }
                set priority [priority_of [dict merge $results $active] $name $lead]
                dict set active $name slot [slots::claim $slot_folder $slot_count "[file tail $directory]_$name" $priority]
            }
            foreach slot $freed {
                slots::release $slot
            }
            set freed {}
        } elseif {$waiting} {
            after 2000
        }
    }
    return $results
}

# the segments' tables joined into the run's own, in run time
proc join_tables {run table} {
    set folder [dict get $run folder]
    set lines {}
    set header ""
    set index 0
    foreach span [dict get $run spans] {
        lassign $span start stop
        set rows [split [string trim [read_file [file join $folder segment_$index $table]]] \n]
        if {$header eq ""} {
            set header [lindex $rows 0]
            lappend lines $header
        } elseif {[lindex $rows 0] ne $header} {
            fail_run "[dict get $run name]: segment $index writes other columns in $table"
        }
        set first [expr {$index == 0 ? 1 : 2}]
        foreach row [lrange $rows $first end] {
            set fields [regexp -all -inline {\S+} $row]
            lset fields 0 [format %.12e [expr {[lindex $fields 0] + $start}]]
            lappend lines [join $fields " "]
        }
        incr index
    }
    set path [file join $folder $table]
    write_file $path [join $lines \n]\n
    return $path
}

# every stage's differential crossings, one line each: ring, stage, time and direction
proc write_crossings {run} {
    set folder [dict get $run folder]
    set columns {}
    foreach ring {p n} {
        foreach node [tap_nodes $ring] {
            lappend columns v($node)
        }
    }
    set table [measure::read_table [join_tables $run taps.txt] [concat time $columns]]
    set times [dict get $table time]
    set lines {}
    foreach ring {p n} {
        for {set stage 1} {$stage <= 9} {incr stage} {
            set events [measure::crossings $times [dict get $table v(xm.xcco$ring.a$stage)] \
                [dict get $table v(xm.xcco$ring.b$stage)]]
            foreach {time direction} $events {
                lappend lines [format "%s %d %.12e %d" $ring [expr {$stage - 1}] $time $direction]
            }
        }
    }
    set path [file join $folder crossings.txt]
    write_file $path [join $lines \n]\n
    return $path
}

# every saved bit sampled in the middle of each cycle
proc write_cycle_table {run} {
    global tcycle
    set folder [dict get $run folder]
    set cycles [dict get $run cycles]
    lassign [column_names] a b
    set names [concat $a $b chop]
    set columns [lmap name $names {string cat v( $name )}]
    set table [measure::read_table [join_tables $run digital.txt] [concat time $columns]]
    set times {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend times [expr {($cycle + 1) * $tcycle}]
    }
    set samples [measure::sample_cycles $table time $columns $times]
    set lines [list [join [concat time $names]]]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set row [list [lindex $times $cycle]]
        foreach column $columns {
            lappend row [lindex [dict get $samples $column] $cycle]
        }
        lappend lines [join $row]
    }
    set path [file join $folder cycles.txt]
    write_file $path [join $lines \n]\n
    return $path
}

proc run_records {results names} {
    set records {}
    foreach name $names {
        set run [dict get $results $name]
        dict set records $name [list [write_cycle_table $run] [join_tables $run wave.txt] [write_crossings $run]]
    }
    return $records
}

proc print_figures {figures {prefix ""}} {
    dict for {name value} $figures {
        puts [format "%s%s = %.6g" $prefix $name $value]
    }
}

proc print_cost {results names} {
    global tcycle
    set remade 0
    foreach name $names {
        set run [dict get $results $name]
        set spans [dict get $run spans]
        set cycles [expr {([lindex $spans end 1] - [lindex $spans 0 0]) / $tcycle}]
        set cost [dict get $run cost]
        puts [format "%s_cpu_s_per_cycle = %.4g" $name [expr {[dict get $cost cpu_s] / $cycles}]]
        puts [format "%s_timepoints_per_cycle = %.4g" $name [expr {[dict get $cost timepoints] / $cycles}]]
        puts [format "%s_iterations_per_cycle = %.4g" $name [expr {[dict get $cost iterations] / $cycles}]]
        puts "${name}_remade_segments = [llength [dict get $run remade]]"
        incr remade [llength [dict get $run remade]]
    }
    puts "remade_segments = $remade"
    puts "slots = $::slot_count"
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

proc end_count {directory} {
    global tcycle
    set folder [file join $directory sro_fh]
    set fh [read_fh $folder]
    set count [expr {int(floor(18.0 * $fh * 1e6 * $tcycle))}]
    puts [format "sro_fh_mhz = %.6g" $fh]
    puts "end_count = $count"
    return $count
}

set corner [env_or SIGNOFF_CORNER tt]
# The fast corner stops every few cycles at a 0.25 ns ceiling and hardly ever at 0.15 ns, which
# costs it about as much a cycle there, so every fast run takes the finer ceiling. Its segments are
# shorter too, since a stopped segment is made again whole (each segment costs about 7 s to load).
set segment_cycles [expr {$corner eq "fast" ? 4 : 8}]
set seed [env_or SIGNOFF_SEED ""]
set vdd [env_or SIGNOFF_VDD 1.2]
set directory [env_or SIGNOFF_DIR [pwd]]
# points (CI and make loop-typ, loop-corner), levels (make levels-typ) or step (make step-study)
set mode [env_or MARVIX_LOOP points]

switch -- $mode {
    points {
        # Every point powers up at +0.8 FS: a nominal point in the start-up run, a seeded point in
        # a shorter run read as soon as the loop has settled. The zero and -0.8 FS runs branch
        # from it (measure::run_windows). The slots go to the longest remaining chain, which is
        # the first run. signoff starts the ninth point, and the benches queued behind the loop,
        # only when a point has ended, so the points of seed 1 lead and end early.
        set startup [expr {$seed eq ""}]
        set lead [expr {$seed eq "1" ? 1000 : 0}]
        set fh_folder [file join $directory sro_fh]
        write_fh_deck $fh_folder
        # the fH run (about 150 CPU-s, needed only for the figures) yields to the start-up runs
        # and to the leading points' chains, and goes before every other chain
        set runs [list [dict create name sro_fh deck $fh_folder priority 60]]
        # the model at this corner, from block runs of its own, at the three levels; nominal
        # points only, like the agreement row
        set model_folder [file join $directory model]
        set first [expr {$startup ? "startup" : "positive"}]
        if {$startup} {
            file mkdir $model_folder
            lappend runs [dict create name model deck $model_folder priority 60 \
                command "tclsh [file join $root benches agreement.tcl]"]
        }
        lassign [dict get $windows branch] zero_branch negative_branch
        # a seeded +0.8 FS run ends where the zero run branches, so the zero run takes its last state
        set tail [expr {$startup ? 0.6 : 0.25}]
        lappend runs [dict create name $first cycles [measure::run_cycles $windows $first] \
            levels {0 0.8} origin power tail $tail]
        lappend runs [dict create name zero cycles [measure::run_cycles $windows zero] \
            levels {0 0.8 0 0} origin $first branch $zero_branch tail 0.6]
        lappend runs [dict create name negative cycles [measure::run_cycles $windows negative] \
            levels {0 0 0 -0.8} origin zero branch $negative_branch tail 0.6]
        set results [run_all $directory $runs $lead]
        set names [measure::run_names $startup]
        lassign [column_names] a b
        set count [end_count $directory]
        if {[catch {
            measure::run_bench_figures [run_records $results $names] -vdd $vdd -nominal $nominal_fs \
                -end_count $count -a $a -b $b -chop chop -current i(vsupply) -cco_p v(xm.ccop) \
                -cco_n v(xm.ccon) -startup $startup -period $tcycle
        } figures]} {
            fail_run $figures
        }
        print_figures $figures
        # a failed model run leaves the agreement row without a figure, so that row fails and the
        # transistors' rows are still judged
        if {$startup} {
            if {[catch {model_run::agreement $model_folder $figures} agreement]} {
                puts stderr "loop: no model agreement: $agreement"
            } else {
                print_figures $agreement
            }
        }
        print_cost $results $names
    }
    levels {
        # the three 160-cycle level runs from power-up, read over their last 128 cycles
        set runs {}
        foreach {name level} {positive 0.8 zero 0 negative -0.8} {
            lappend runs [dict create name $name cycles 160 levels [list 0 $level] origin power tail 0.6]
        }
        set results [run_all $directory $runs]
        lassign [column_names] a b
        set readings {}
        foreach name {positive zero negative} {
            set run [dict get $results $name]
            set table [measure::read_table [write_cycle_table $run] [concat time $a $b chop]]
            set codes [measure::codes [measure::cycle_counts $table $a $b chop [expr {$vdd / 2.0}]]]
            print_figures [measure::window_mean $codes 32 128] "${name}_level_"

            # the same record read as the points read a level: 8-cycle windows, each fitted from
            # six cycles before it, and the whole 128 cycles with the phase correction
            if {[catch {
                set crossings [measure::read_crossings [write_crossings $run] 9]
                set phases [measure::edge_phases $crossings 160 $tcycle 26]
                set whole [measure::phase_level $codes $phases 32 128 26]
                set windows {}
                for {set start 40} {$start + 8 <= 160} {incr start 8} {
                    lappend windows $start [measure::phase_level $codes $phases $start 8 [expr {$start - 6}]]
                }
            } message]} {
                fail_run "$name: $message"
            }
            print_figures [dict create level_phase [dict get $whole level] a1 [dict get $whole a1] \
                delay [dict get $whole delay]] "${name}_whole_"
            foreach {start reading} $windows {
                puts [format "%s_window_%d = %.6g" $name $start [dict get $reading level]]
                puts [format "%s_window_%d_delay = %.4g" $name $start [dict get $reading delay]]
            }
            dict set readings $name [dict create whole [dict get $whole level] windows $windows]
        }

        # largest difference of an 8-cycle reading from the same record's 128-cycle reading
        set fs [expr {([dict get $readings positive whole] - [dict get $readings negative whole]) / 1.6}]
        set worst 0.0
        foreach name {positive zero negative} {
            set whole [dict get $readings $name whole]
            foreach {start reading} [dict get $readings $name windows] {
                set worst [expr {max($worst, abs([dict get $reading level] - $whole) / $fs * 100.0)}]
            }
        }
        puts [format "window_error_pct = %.6g" $worst]
        print_cost $results {positive zero negative}
    }
    step {
        # the segmented setting against one unsegmented run at reltol 1e-4 from the same power-up
        set cycles [env_or MARVIX_STEP_CYCLES 48]
        set runs [list [dict create name segmented cycles $cycles levels {0 0.8} origin power tail 0.6] \
            [dict create name reference cycles $cycles levels {0 0.8} origin power tail 0.6 \
                ceiling 0.25n segment_cycles 100000 settings {reltol=1e-4}]]
        set results [run_all $directory $runs]
        lassign [column_names] a b
        set codes {}
        foreach name {segmented reference} {
            set table [measure::read_table [write_cycle_table [dict get $results $name]] [concat time $a $b chop]]
            dict set codes $name [measure::codes [measure::cycle_counts $table $a $b chop [expr {$vdd / 2.0}]]]
        }
        set sum 0
        set worst 0
        foreach segmented [dict get $codes segmented] reference [dict get $codes reference] {
            incr sum [expr {$segmented - $reference}]
            set worst [expr {max($worst, abs($sum))}]
        }
        puts "running_sum_difference_codes = $worst"
        foreach name {segmented reference} {
            print_figures [measure::window_mean [dict get $codes $name] 16 [expr {$cycles - 16}]] "${name}_"
        }
        print_cost $results {segmented reference}
    }
    default {
        fail_run "unknown MARVIX_LOOP '$mode'"
    }
}
