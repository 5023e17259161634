package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
file mkdir $cases
set binary [file join $root build model model_bench]
# the model's records are outputs, so they go to the build folder
set records [file join $root build tests]
file mkdir $records

# linear rings and even taps, with every noise off unless a test sets it
proc parameters {args} {
    set values [dict create period_s 62.5e-9 common_v 0.6 band_hz 250e3 delay_periods 0.008 \
        rsource_ohm 100 rin_p_ohm 9700 rin_n_ohm 9700 cco_gain 1 sro_gain 1 \
        input_noise_vrms 0 gain_noise_rms 0 dac_gm_id_per_v 6.2 vbp_flicker_1hz_v2_per_hz 0 vbp_flicker_alpha 1 \
        unit_flicker_1hz_a2_per_hz 0 unit_flicker_alpha 1 flicker_low_hz 1]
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
    set values [dict merge $values $args]
    set lines {}
    dict for {name value} $values {
        lappend lines "$name $value"
    }
    set path [file join $::cases model_parameters.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc run_model {command parameters cycles args} {
    set codes [file join $::records model_codes.txt]
    file delete $codes $codes.peak
    exec {*}$command +params=$parameters +codes=$codes +cycles=$cycles +settle=256 {*}$args
    set channel [open $codes r]
    set values [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $values] != $cycles} {
        error "the model wrote [llength $values] codes, not $cycles"
    }
    set channel [open $codes.peak r]
    set peak [string trim [read $channel]]
    close $channel
    list $values $peak
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

testConstraint built [file executable $binary]
testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

test model-built {the model is built before the tests run} -body {
    file executable $binary
} -result 1

# The loop balances the two ring currents, so the mean code is the input current step over the
# DAC's: y = vin / (2 Idac (Rin + Rsource)).
test model-dc-positive {+0.8 FS gives the code of the balanced currents} -constraints built -body {
    lassign [run_model $binary [parameters] 16384 +dc=0.8] codes
    set expected [expr {0.32 / (2.0 * 7.74e-6 * 9800.0)}]
    expr {abs([mean $codes] - $expected) < 0.005 * $expected}
} -result 1

test model-dc-negative {-0.8 FS gives the negative code} -constraints built -body {
    lassign [run_model $binary [parameters] 16384 +dc=-0.8] codes
    set expected [expr {-0.32 / (2.0 * 7.74e-6 * 9800.0)}]
    expr {abs([mean $codes] - $expected) < 0.005 * abs($expected)}
} -result 1

test model-dc-gain {twice the unit current halves the code} -constraints built -body {
    set units {}
    for {set unit 0} {$unit < 18} {incr unit} {
        lappend units dac_unit${unit}_a 15.48e-6
    }
    lassign [run_model $binary [parameters {*}$units] 16384 +dc=0.8] codes
    set expected [expr {0.32 / (2.0 * 15.48e-6 * 9800.0)}]
    expr {abs([mean $codes] - $expected) < 0.01 * $expected}
} -result 1

# A half whose units are all 2% strong would add 0.02 (DP - 9 / 2) to the code's current in one
# chop phase and 0.02 (9 / 2 - DM) in the other, so over the chop cycle only the mean unit, 1%
# strong, scales the code. Without the line swap the code would move by about 0.02 DP.
test model-chop-half-error {a mismatch between the halves only scales the mean code} -constraints built -body {
    set units {}
    for {set unit 0} {$unit < 9} {incr unit} {
        lappend units dac_unit${unit}_a 7.8948e-6
    }
    lassign [run_model $binary [parameters {*}$units] 32768 +dc=0.8] codes
    set expected [expr {0.32 / (2.0 * 7.74e-6 * 1.01 * 9800.0)}]
    expr {abs([mean $codes] - $expected) < 0.002 * $expected}
} -result 1

test model-stability-peak {the PFD peak grows with the CCO gain and stays under a cycle at nominal} -constraints built -body {
    lassign [run_model $binary [parameters] 4096 +dc=0.8] codes nominal
    lassign [run_model $binary [parameters] 4096 +dc=0.8 +cco_gain=1.3 +sro_gain=0.7 +delay_periods=0.5] codes stressed
    list [expr {$nominal > 0.1 && $nominal < 1.0}] [expr {$stressed > $nominal}]
} -result {1 1}

test model-noise-seeded {a seed repeats its record and another seed changes it} -constraints built -body {
    set path [parameters cco_p_fm_noise_hz2_per_hz 2e3 cco_n_fm_noise_hz2_per_hz 2e3 input_noise_vrms 40e-6]
    lassign [run_model $binary $path 2048 +dc=0.3 +seed=5] first
    lassign [run_model $binary $path 2048 +dc=0.3 +seed=5] again
    lassign [run_model $binary $path 2048 +dc=0.3 +seed=6] other
    list [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1}

test model-no-parameters {a missing parameter file fails the run} -constraints built -body {
    run_model $binary [file join $::cases no_such_parameters.txt] 1024 +dc=0
} -returnCodes error -match glob -result {*cannot open*}

test model-missing-parameter {a parameter file without a figure fails the run} -constraints built -body {
    set path [parameters]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^sro_b_fh_hz .*$} $text ""]
    close $channel
    run_model $binary $path 1024 +dc=0
} -returnCodes error -match glob -result {*no sro_b_fh_hz*}

test model-icarus {Icarus runs the same model to the same codes} -constraints {built icarus} -body {
    set compiled [file join $::records model_bench.vvp]
    exec iverilog -g2012 -o $compiled {*}[lsort [glob [file join $root model *.sv]]]
    set path [parameters cco_p_fm_noise_hz2_per_hz 2e3 cco_n_fm_noise_hz2_per_hz 2e3 gain_noise_rms 124e-6 \
        vbp_flicker_1hz_v2_per_hz 1.28e-10 unit_flicker_1hz_a2_per_hz 1.2e-19]
    lassign [run_model $binary $path 1024 +dc=0.5 +seed=3] verilator
    lassign [run_model [list vvp -n $compiled] $path 1024 +dc=0.5 +seed=3] icarus
    expr {$verilator eq $icarus}
} -result 1

# the runner that the model bench and the loop bench's agreement job share
source [file join $root tcl model_run.tcl]

test model-run-record {a run gives its codes, its PFD peak and its CPU time} -constraints built -body {
    lassign [model_run::run $binary [parameters] $::records runner 4096 256 1 {+dc=0.8}] codes peak cpu
    set expected [expr {0.32 / (2.0 * 7.74e-6 * 9800.0)}]
    list [llength $codes] [expr {abs([model_run::mean $codes] - $expected) < 0.01 * $expected}] \
        [expr {$peak > 0.1 && $peak < 1.0}] [expr {$cpu >= 0}]
} -result {4096 1 1 1}

test model-run-no-binary {a missing model binary fails the run} -body {
    model_run::run [file join $::records no_such_bench] [parameters] $::records runner 1024 256 1 {}
} -returnCodes error -match glob -result {*is not built*}

test model-run-failed {a run that the driver refuses fails} -constraints built -body {
    model_run::run $binary [file join $::cases no_such_parameters.txt] $::records runner 1024 256 1 {}
} -returnCodes error -match glob -result {the model run runner failed*}

# the loop bench's reading of the agreement job's folder
proc agreement_folder {name {status 0} {codes "positive 2.1\nzero 0.01\nnegative -2.12\n"}} {
    set folder [file join $::records $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file text} [list done $status codes.txt $codes] {
        if {$text ne "-"} {
            set channel [open [file join $folder $file] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

set loop_figures {fs 2.0 code_positive 2.0 code_zero 0.0 code_negative -2.0}

test model-agreement {the largest difference of the three levels, in % of the transistors' full scale} -body {
    set result [model_run::agreement [agreement_folder agreement_good] $loop_figures]
    list [dict get $result model_code_negative] [format %.3f [dict get $result model_error_pct]]
} -result {-2.12 6.000}

test model-agreement-unfinished {a job that wrote no status fails} -body {
    model_run::agreement [agreement_folder agreement_unfinished -] $loop_figures
} -returnCodes error -match glob -result {*did not finish*}

test model-agreement-status {a job that exited non-zero fails} -body {
    model_run::agreement [agreement_folder agreement_status 1] $loop_figures
} -returnCodes error -match glob -result {*failed (status '1')*}

test model-agreement-no-codes {a job that wrote no codes fails} -body {
    model_run::agreement [agreement_folder agreement_no_codes 0 -] $loop_figures
} -returnCodes error -match glob -result {*wrote no*codes.txt*}

test model-agreement-missing-level {a codes file without the -0.8 FS level fails} -body {
    model_run::agreement [agreement_folder agreement_missing 0 "positive 2.1\nzero 0.01\n"] $loop_figures
} -returnCodes error -match glob -result {*no model code at the negative level*}

test model-agreement-garbled {a level code that is not a number fails} -body {
    model_run::agreement [agreement_folder agreement_garbled 0 "positive 2.1\nzero 0.0x1\nnegative -2.1\n"] \
        $loop_figures
} -returnCodes error -match glob -result {*no model code at the zero level*}

cleanupTests
