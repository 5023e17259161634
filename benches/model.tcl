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
foreach block {bias cco sro dac thermal} {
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
puts [format "thd_db = %.4g" [dict get $tone thd_db]]
puts [format "tone_hz = %.6g" [dict get $tone signal_hz]]
puts [format "tone_pfd_peak_cycles = %.4g" $peak]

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
