#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl reports.tcl]

set rtl [list [file join $root rtl ones_count.sv] [file join $root rtl marvix_decimator.sv]]
set model_sources [lsearch -all -inline -not [lsort [glob -nocomplain -directory [file join $root model] *.sv]] */bench.sv]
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

# The model runs with linear rings, even taps and equal units at the design values, because the
# bench judges the decimator's words against its own sinc3 and needs only a modulator's codes.
proc write_model_parameters {path} {
    set values [dict create period_s 62.5e-9 common_v 0.6 band_hz 250e3 delay_periods 0.008 \
        rsource_ohm 100 rin_p_ohm 9700 rin_n_ohm 9700 cco_gain 1 sro_gain 1 \
        input_noise_vrms 40e-6 gain_noise_rms 0 dac_gm_id_per_v 6.2 vbp_flicker_1hz_v2_per_hz 0 \
        vbp_flicker_alpha 1 unit_flicker_1hz_a2_per_hz 0 unit_flicker_alpha 1 flicker_low_hz 1]
    foreach ring {p n} {
        dict set values cco_${ring}_i0_a 76e-6
        dict set values cco_${ring}_f0_hz 19.2e6
        dict set values cco_${ring}_f1_hz_per_a 0.116e12
        dict set values cco_${ring}_f2_hz_per_a2 0
        dict set values cco_${ring}_f3_hz_per_a3 0
        dict set values cco_${ring}_v0_v 0.53
        dict set values cco_${ring}_v1_v_per_a 1840
        dict set values cco_${ring}_v2_v_per_a2 0
        dict set values cco_${ring}_v3_v_per_a3 0
        dict set values cco_${ring}_fm_noise_hz2_per_hz 0
    }
    foreach ring {a b} {
        dict set values sro_${ring}_fl_hz 1.23e6
        dict set values sro_${ring}_fh_hz 6.9e6
        for {set index 0} {$index < 18} {incr index} {
            dict set values sro_${ring}_crossing$index [expr {($index + 1) / 18.0}]
        }
    }
    for {set unit 0} {$unit < 18} {incr unit} {
        dict set values dac_unit${unit}_a 7.74e-6
    }
    set channel [open $path w]
    dict for {name value} $values {
        puts $channel "$name $value"
    }
    close $channel
}

file mkdir $work
if {[llength $model_sources] == 0} {
    fail_run "no model sources in [file join $root model]"
}
foreach path $rtl {
    if {![file isfile $path]} {
        fail_run "no $path"
    }
}
set model_params [file join $work model_parameters.txt]
write_model_parameters $model_params

# the gate-level view, from Yosys and the kit's cell models
proc synthesise {} {
    global root work rtl
    set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.ref sg13g2_stdcell]
    set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set netlist [file join $work gates.v]
    set script [file join $work synth.ys]
    set channel [open $script w]
    puts $channel "read_slang [join $rtl] --top marvix_decimator"
    puts $channel "synth -top marvix_decimator -flatten"
    puts $channel "dfflibmap -liberty $liberty"
    puts $channel "abc -liberty $liberty"
    puts $channel "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO"
    puts $channel "opt_clean"
    puts $channel "write_verilog -noattr $netlist"
    close $channel
    if {[catch {exec yosys -q -l [file join $work synth.log] -s $script 2>@1} message]} {
        fail_run "synthesis failed: $message"
    }

    # Icarus cannot read the models' specify blocks, and without them the delayed_ copies of the
    # pins that the timing checks drive stay undriven, so both are taken out of a copy.
    set channel [open [file join $kit verilog sg13g2_stdcell.v] r]
    set cells [read $channel]
    close $channel
    set cells [regsub -all {\mspecify\M.*?\mendspecify\M} $cells ""]
    set cells [regsub -all {\mdelayed_(\w+)} $cells {\1}]
    set models [file join $work sg13g2_stdcell.v]
    set channel [open $models w]
    puts -nonewline $channel $cells
    close $channel
    return [list $netlist $models [file join $kit verilog sg13g2_udp.v]]
}

set views [dict create rtl $rtl gates [synthesise]]

# the decimator around the model, every word against the bench's own sinc3
if {"bench" in $parts} {
    set failures 0
    dict for {view sources} $views {
        set output [simulate logic_tb_$view [list [file join $root benches logic_tb.sv] {*}$sources {*}$model_sources] \
            [list +params=$model_params]]
        if {[catch {reports::counts $output {words failures full_scale_words} logic_tb_$view} bench]} {
            fail_run $bench
        }
        if {[dict get $bench words] == 0 || [dict get $bench full_scale_words] == 0} {
            fail_run "the logic bench checked [dict get $bench words] words, [dict get $bench full_scale_words] at full scale ($view)"
        }
        incr failures [dict get $bench failures]
        puts "failures_$view = [dict get $bench failures]"
        puts "words_$view = [dict get $bench words]"
        puts "full_scale_words_$view = [dict get $bench full_scale_words]"
    }
    puts "failures = $failures"
}

# the reset test
if {"reset" in $parts} {
    set unknown 0
    dict for {view sources} $views {
        set output [simulate reset_tb_$view [list [file join $root benches reset_tb.sv] {*}$sources] {}]
        if {[catch {reports::counts $output {checks unknown_outputs} reset_tb_$view} reset]} {
            fail_run $reset
        }
        if {[dict get $reset checks] == 0} {
            fail_run "the reset test checked no cycle ($view)"
        }
        incr unknown [dict get $reset unknown_outputs]
        puts "unknown_outputs_$view = [dict get $reset unknown_outputs]"
        puts "reset_checks_$view = [dict get $reset checks]"
    }
    puts "unknown_outputs = $unknown"
}
