#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spectrum.tcl]
source [file join $root tcl model_run.tcl]
source [file join $root tcl slots.tcl]

set fs 16e6
set band 250e3
set record $model_run::record
set settle $model_run::settle
# The tone runs take 262,144 clocks, so that a lobe of noise alone sits 6 dB lower against
# the signal than at 65,536; averaging the spectra of several seeds would only steady the noise in
# a lobe, not lower it. The tone is on a prime bin near 20 kHz, so it is coherent with the record.
set tone_record 262144
set tone_bin 331
set stability_cycles 8192

proc fail_run {message} {
    puts stderr "model: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# one run of the model's driver; the codes file holds one code a clock after the settling clocks
proc run_model {folder name cycles arguments} {
    global root settle seed parameters_path model_cpu
    set binary [file join $root build model model_bench]
    if {[catch {
        model_run::run $binary $parameters_path $folder $name $cycles $settle $seed $arguments
    } result]} {
        fail_run $result
    }
    lassign $result values peak cpu
    set model_cpu [expr {$model_cpu + $cpu}]
    list $values $peak
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set corner [env_or SIGNOFF_CORNER tt]
set seed [env_or SIGNOFF_SEED 0]
set temperature [env_or SIGNOFF_TEMP 27]
set directory [env_or SIGNOFF_DIR [pwd]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail_run "$name is not set; run the bench through signoff"
    }
}

# One slot of the loop bench's for the whole point, so that the model's block runs do not crowd
# the loop's transients. Its priority is its own length in loop cycles (about 200 CPU-s at about
# 30 CPU-s a cycle), since no run continues from it.
if {[catch {slots::count} slot_count]} {
    fail_run $slot_count
}
set slot [slots::wait [file join $root build slots] $slot_count model_[pid] 7]

# block characterisation at this corner and sample
if {[catch {
    model_run::characterise $directory $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $temperature
} result]} {
    fail_run "characterisation: $result"
}
lassign $result blocks parameters_path
set parameters [dict get $blocks parameters]

set characterisation_cpu 0.0
foreach block {bias cco devices sro dac thermal unit dac_delay} {
    set cpu [dict get $blocks $block cpu_s]
    puts [format "%s_cpu_s = %.4g" $block $cpu]
    set characterisation_cpu [expr {$characterisation_cpu + $cpu}]
}
foreach ring {p n} {
    puts [format "cco_%s_f0_mhz = %.6g" $ring [expr {[dict get $parameters cco_${ring}_f0_hz] / 1e6}]]
    puts [format "cco_%s_mhz_per_ua = %.6g" $ring [expr {[dict get $parameters cco_${ring}_f1_hz_per_a] * 1e-12}]]
    puts [format "cco_%s_r_ring_ohm = %.6g" $ring [dict get $parameters cco_${ring}_v1_v_per_a]]
    puts [format "cco_%s_fit_error_khz = %.4g" $ring [expr {[dict get $blocks fit $ring frequency_error_hz] / 1e3}]]
    puts [format "rin_%s_ohm = %.6g" $ring [dict get $parameters rin_${ring}_ohm]]
}
foreach ring {p n} {
    foreach device {n p} {
        foreach name {id_over_gm gamma vchar} {
            puts [format "ring_%s_%s_%s = %.4g" $ring $device $name [dict get $blocks devices $ring ${device}_$name]]
        }
    }
}
foreach ring {a b} {
    puts [format "sro_%s_fl_mhz = %.6g" $ring [expr {[dict get $parameters sro_${ring}_fl_hz] / 1e6}]]
    puts [format "sro_%s_fh_mhz = %.6g" $ring [expr {[dict get $parameters sro_${ring}_fh_hz] / 1e6}]]
}
set units [dict get $blocks dac units]
puts [format "dac_unit_ua = %.6g" [expr {[model_run::mean $units] * 1e6}]]
puts [format "input_noise_uvrms = %.4g" [expr {[dict get $parameters input_noise_vrms] * 1e6}]]
puts [format "gain_noise_ppm = %.4g" [expr {[dict get $parameters gain_noise_rms] * 1e6}]]
puts [format "vbp_noise_uvrms = %.4g" [expr {[dict get $blocks bias vbp_noise_vrms] * 1e6}]]
puts [format "vbp_flicker_uvrms = %.4g" [expr {[dict get $blocks bias vbp_flicker_vrms] * 1e6}]]
puts [format "dac_gm_id = %.4g" [dict get $blocks dac gm_id]]
puts [format "rin_noise_uvrms = %.4g" [expr {[dict get $blocks thermal rin_vrms] * 1e6}]]
puts [format "dac_noise_uvrms = %.4g" [expr {[dict get $blocks thermal dac_vrms] * 1e6}]]
puts [format "dac_flicker_uvrms = %.4g" [expr {[dict get $blocks thermal dac_flicker_vrms] * 1e6}]]
foreach ring {p n} {
    puts [format "cco_%s_fm_noise_hz2_per_hz = %.4g" $ring [dict get $parameters cco_${ring}_fm_noise_hz2_per_hz]]
}
foreach {name key} {dac_delay_rise_periods rise_periods dac_delay_fall_periods fall_periods \
        dac_delay_periods periods} {
    puts [format "%s = %.5g" $name [dict get $blocks dac_delay $key]]
}
foreach {name key} {vbp_flicker vbp_flicker unit_flicker unit_flicker} {
    puts [format "%s_1hz = %.4g" $name [dict get $parameters ${key}_1hz_[expr {$name eq "vbp_flicker" ? "v2" : "a2"}]_per_hz]]
    puts [format "%s_alpha = %.4g" $name [dict get $parameters ${key}_alpha]]
}
puts [format "characterisation_cpu_s = %.4g" $characterisation_cpu]

set model_cpu 0.0
set runs [file join $directory model]
file mkdir $runs
set tone_hz [expr {$tone_bin * $fs / $tone_record}]

# -3 dBFS tone for SNDR and SFDR
lassign [run_model $runs tone $tone_record [list +dbfs=-3 +fin=$tone_hz]] codes peak
if {[catch {spectrum::analyse $codes $fs $band -fin $tone_hz} tone]} {
    fail_run $tone
}
puts [format "sndr_db = %.4g" [dict get $tone sndr_db]]
puts [format "sfdr_db = %.4g" [dict get $tone sfdr_db]]
puts "sfdr_bound = [dict get $tone sfdr_bound]"
puts "spur_found = [dict get $tone spur_found]"
puts [format "spur_hz = %.6g" [dict get $tone spur_hz]]
puts [format "thd_db = %.4g" [dict get $tone thd_db]]
puts [format "tone_hz = %.6g" [dict get $tone signal_hz]]
puts [format "tone_pfd_peak_cycles = %.4g" $peak]

# Noise budget of the tone, each term referred to the input in 250 kHz. A term's own level is read
# with it alone at four times its rms, over the noiseless run, and scaled back, because at its own
# level the quantization noise's spread between runs hides the smaller terms. Its cost in SNDR is
# the drop from the run with it off to the run with every term on. The DAC mismatch cannot be
# scaled, so its level is read at its own size.
set amplitude_rms [expr {0.4 * 10.0 ** (-3.0 / 20.0) / sqrt(2.0)}]
proc referred_uv {analysis} {
    global amplitude_rms
    expr {1e6 * $amplitude_rms * sqrt([dict get $analysis noise_power] / [dict get $analysis signal_power])}
}
proc tone_run {name arguments} {
    global runs tone_record tone_hz fs band
    lassign [run_model $runs $name $tone_record [concat [list +dbfs=-3 +fin=$tone_hz] $arguments]] codes
    if {[catch {spectrum::analyse $codes $fs $band -fin $tone_hz} analysis]} {
        fail_run "$name: $analysis"
    }
    return $analysis
}
set terms {
    cco_p cco_p_noise "CCO_P phase diffusion"
    cco_n cco_n_noise "CCO_N phase diffusion"
    input input_noise "Rin and DAC thermal"
    unit_flicker unit_flicker_noise "DAC unit flicker, through the rotation and the chop"
    gain_thermal gain_thermal_noise "bias thermal, a gain noise"
    gain_flicker gain_flicker_noise "bias flicker, a gain noise"
}
set silent {+equal_units=1}
foreach {name factor label} $terms {
    lappend silent +$factor=0
}
set quiet [tone_run quantization $silent]
set quantization [referred_uv $quiet]
set total [referred_uv $tone]
set rows [list [list "every term on (SNDR [format %.2f [dict get $tone sndr_db]] dB)" $total "model" ""] \
    [list "quantization, noiseless model with equal units" $quantization "model" ""]]
puts [format "sqnr_db = %.4g" [dict get $quiet sndr_db]]
puts [format "budget_total_uvrms = %.4g" $total]
puts [format "budget_quantization_uvrms = %.4g" $quantization]
set nominal [expr {![info exists env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) eq ""}]
if {$nominal} {
    foreach {name factor label} $terms {
        set alone [tone_run ${name}_alone [lmap argument $silent {
            expr {$argument eq "+$factor=0" ? "+$factor=4" : $argument}
        }]]
        set level [expr {sqrt(max(0.0, [referred_uv $alone] ** 2 - $quantization ** 2)) / 4.0}]
        set off [tone_run ${name}_off [list +$factor=0]]
        set cost [expr {[dict get $off sndr_db] - [dict get $tone sndr_db]}]
        puts [format "budget_%s_uvrms = %.4g" $name $level]
        puts [format "budget_%s_cost_db = %.4g" $name $cost]
        lappend rows [list $label $level "model, alone at 4 times and scaled back" $cost]
    }
}
set mismatch_alone [tone_run mismatch_alone [lsearch -all -inline -not $silent +equal_units=1]]
set mismatch [expr {sqrt(max(0.0, [referred_uv $mismatch_alone] ** 2 - $quantization ** 2))}]
set mismatch_off [tone_run mismatch_off {+equal_units=1}]
set mismatch_cost [expr {[dict get $mismatch_off sndr_db] - [dict get $tone sndr_db]}]
puts [format "budget_mismatch_uvrms = %.4g" $mismatch]
puts [format "budget_mismatch_cost_db = %.4g" $mismatch_cost]
lappend rows [list "DAC unit mismatch with the chop's word swap" $mismatch "model, alone" $mismatch_cost]
set lines [list "term | uVrms in 250 kHz | how it is read | SNDR cost (dB)"]
foreach row $rows {
    lassign $row label level how cost
    lappend lines [format "%s | %.1f | %s | %s" $label $level $how \
        [expr {$cost eq "" ? "" : [format %.2f $cost]}]]
}
set channel [open [file join $directory budget.txt] w]
puts $channel [join $lines \n]
close $channel

# DR is the full-scale sine's power over the in-band noise and distortion of a -60 dBFS tone,
# which is that tone's SNDR plus 60 dB
lassign [run_model $runs small $tone_record [list +dbfs=-60 +fin=$tone_hz]] codes peak
if {[catch {spectrum::analyse $codes $fs $band -fin $tone_hz} small]} {
    fail_run $small
}
puts [format "small_sndr_db = %.4g" [dict get $small sndr_db]]
puts [format "dr_db = %.4g" [expr {[dict get $small sndr_db] + 60.0}]]

# long-run mean codes at the loop bench's DC levels
foreach {name level} {negative -0.8 zero 0 positive 0.8} {
    lassign [run_model $runs $name $record [list +dc=$level]] codes peak
    puts [format "code_%s = %.5f" $name [model_run::mean $codes]]
}

# stability: each gain at -30%, 0 and +30%, half a clock of excess delay, at -0.8 and +0.8 FS
set worst 0.0
foreach cco_gain {0.7 1.0 1.3} {
    foreach sro_gain {0.7 1.0 1.3} {
        foreach level {-0.8 0.8} {
            set name [format "stability_cco%d_sro%d_%s" [expr {round(100 * $cco_gain)}] \
                [expr {round(100 * $sro_gain)}] [expr {$level < 0 ? "negative" : "positive"}]]
            lassign [run_model $runs $name $stability_cycles \
                [list +dc=$level +cco_gain=$cco_gain +sro_gain=$sro_gain +delay_periods=0.5]] codes peak
            puts [format "%s_cycles = %.4g" $name $peak]
            set worst [expr {max($worst, $peak)}]
        }
    }
}
puts [format "pfd_peak_cycles = %.4g" $worst]
puts [format "model_cpu_s = %.4g" $model_cpu]
puts [format "point_cpu_s = %.4g" [expr {$characterisation_cpu + $model_cpu}]]
slots::release $slot
