#!/usr/bin/env tclsh
# every figure here is an estimate: ngspice has no periodic noise analysis

source [file join [file dirname [info script]] .. tcl characterise.tcl]

set band 250e3
set eta 1.0
set source_ohm 100.0
set full_scale_v 0.4
set unbalanced_code 2.0
set phases 8
set boltzmann 1.380649e-23

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

proc read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split $text \n
}

proc number {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        fail "$what is not a finite number: '$text'"
    }
    return $text
}

# figures that the deck echoed
proc deck_figures {path names} {
    set figures {}
    foreach line [read_lines $path] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "the deck printed no $name"
        }
        dict set figures $name [number [dict get $figures $name] $name]
    }
    return $figures
}

# integrated input-referred noise of every source, grouped by block, in V^2
proc noise_groups {path} {
    set values {}
    foreach line [read_lines $path] {
        if {[regexp {^inoise_total_(.+?)\s+=\s+(\S+)$} $line -> name value]} {
            lappend values $name [number $value $name]
        }
    }
    if {[llength $values] == 0} {
        fail "$path holds no noise contributions"
    }
    set names [dict keys $values]
    set groups [dict create rin 0.0 dac 0.0 bias 0.0 dac_flicker 0.0 rin_flicker 0.0 bias_flicker 0.0]
    foreach {name value} $values {
        # a device's own total is the prefix of its sources
        if {[lsearch -glob $names "${name}_*"] >= 0} {
            continue
        }
        switch -glob -- $name {
            n.xrin.* {set block rin}
            n.xdac.* {set block dac}
            n.xbias.* {set block bias}
            default {continue}
        }
        if {[string match *flicker* $name] || [string match *1/f* $name]} {
            append block _flicker
        }
        dict set groups $block [expr {[dict get $groups $block] + $value * $value}]
    }
    return $groups
}

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set temperature [number [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 27}] "temperature"]
set kelvin [expr {$temperature + 273.15}]

set deck [deck_figures [file join $directory run.log] \
    {f0_mhz kcco_hz_per_a idac_ua vcco_v power_uw swing_v rin_ohm r_ring_ohm replica_mhz \
    n_id n_id_step p_id p_id_step}]
dict with deck {}

# Vchar of the ring's own devices at half the swing, their white noise from the balanced .noise,
# which carries the held pair's drain currents in its output over 1 Hz to the band's edge
if {[catch {
    set whites [characterise::white_densities [join [read_lines [file join $directory noise_balanced.txt]] \n] \
        {xnc xpc} [expr {$band - 0.9952679}]]
    set devices [characterise::ring_devices_figures $deck \
        [dict create n [dict get $whites xnc] p [dict get $whites xpc]] $kelvin]
} message]} {
    fail "ring devices: $message"
}
foreach device {n p} {
    foreach name {id_over_gm gamma vchar} {
        puts [format "ring_%s_%s = %.4g" $device $name [dict get $devices ${device}_$name]]
    }
}
set vchar [dict get $devices vchar]
set vchar_both [dict get $devices vchar_both]

# ring formula of "Phase Noise and Jitter in CMOS Ring Oscillators" (Abidi),
# L(df) = (8/3 eta)(kT/P)(V/Vchar)(f0/df)^2, the same excess factor for both rings
set excess [expr {8.0 / (3.0 * $eta) * $swing_v / $vchar}]
set power [expr {$power_uw * 1e-6}]
set f0 [expr {$f0_mhz * 1e6}]
if {$power <= 0 || $f0 <= 0 || $kcco_hz_per_a <= 0} {
    fail "ring power, f0 and Kcco must be positive"
}
if {$rin_ohm <= 0 || $r_ring_ohm <= 0 || $idac_ua <= 0} {
    fail "Rin, the ring's slope and Idac must be positive"
}
set frequency_noise [expr {2.0 * $excess * $boltzmann * $kelvin / $power * $f0 * $f0}]

# an input voltage reaches the ring through Rin, the source and the ring's own slope
set hz_per_volt [expr {$kcco_hz_per_a / ($rin_ohm + $source_ohm + $r_ring_ohm)}]
set cco_squared [expr {2.0 * $frequency_noise * $band / ($hz_per_volt * $hz_per_volt)}]

puts [format "cco_excess_factor = %.4g" $excess]
puts [format "cco_vchar_v = %.4g" $vchar]
puts [format "r_ring_ohm = %.4g" $r_ring_ohm]
puts [format "cco_mhz_per_v = %.4g" [expr {$hz_per_volt / 1e6}]]
puts [format "cco_uvrms = %.4g" [expr {1e6 * sqrt($cco_squared)}]]
puts [format "cco_vchar_both_v = %.4g" $vchar_both]
puts [format "cco_with_pmos_uvrms = %.4g" [expr {1e6 * sqrt($cco_squared * $vchar / $vchar_both)}]]

# the loop balances the input current against the dac, so full scale is 0.4 V over 2 Idac (Rin + Rsource)
set fs_code [expr {$full_scale_v / (2.0 * $idac_ua * 1e-6 * ($rin_ohm + $source_ohm))}]
puts [format "fs_code = %.4g" $fs_code]

# balanced code, where the bias noise cancels
set groups [noise_groups [file join $directory noise_balanced.txt]]
set balanced $cco_squared
foreach block {rin dac bias} {
    set balanced [expr {$balanced + [dict get $groups $block]}]
    puts [format "balanced_%s_uvrms = %.4g" $block [expr {1e6 * sqrt([dict get $groups $block])}]]
    puts [format "balanced_%s_flicker_uvrms = %.4g" $block \
        [expr {1e6 * sqrt([dict get $groups ${block}_flicker])}]]
}
set balanced [expr {1e6 * sqrt($balanced)}]
puts [format "balanced_uvrms = %.4g" $balanced]

# unbalanced code, each group's power averaged over the replica phases
set averages [dict create rin 0.0 dac 0.0 bias 0.0 rin_flicker 0.0 dac_flicker 0.0 bias_flicker 0.0]
set bias_lowest inf
set bias_highest 0.0
set half_power {0.0 0.0}
for {set phase 0} {$phase < $phases} {incr phase} {
    set groups [noise_groups [file join $directory noise_unbalanced_$phase.txt]]
    dict for {block value} $groups {
        dict set averages $block [expr {[dict get $averages $block] + $value / $phases}]
    }
    set bias [expr {1e6 * sqrt([dict get $groups bias])}]
    lset half_power [expr {$phase % 2}] \
        [expr {[lindex $half_power [expr {$phase % 2}]] + 2.0 * [dict get $groups bias] / $phases}]
    puts [format "unbalanced_bias_phase%d_uvrms = %.4g" $phase $bias]
    set bias_lowest [expr {min($bias_lowest, $bias)}]
    set bias_highest [expr {max($bias_highest, $bias)}]
}
set unbalanced $cco_squared
foreach block {rin dac bias} {
    set unbalanced [expr {$unbalanced + [dict get $averages $block]}]
    puts [format "unbalanced_%s_uvrms = %.4g" $block [expr {1e6 * sqrt([dict get $averages $block])}]]
    puts [format "unbalanced_%s_flicker_uvrms = %.4g" $block \
        [expr {1e6 * sqrt([dict get $averages ${block}_flicker])}]]
}
puts [format "unbalanced_uvrms = %.4g" [expr {1e6 * sqrt($unbalanced)}]]
puts [format "unbalanced_bias_spread = %.4g" [expr {$bias_highest / $bias_lowest}]]

# the same estimate from the even and from the odd phases alone, two independent sets of instants
# at which a pre-run ends: their ratio shows how well the average repeats
set even [expr {sqrt([lindex $half_power 0])}]
set odd [expr {sqrt([lindex $half_power 1])}]
if {!($even > 0 && $odd > 0)} {
    fail "the bias noise of the even or the odd phases is not positive"
}
puts [format "reference_repeat_ratio = %.4g" [expr {max($even, $odd) / min($even, $odd)}]]

# The bias noise is a gain noise, so it scales with the code to the -3 dBFS tone's rms code. The
# whole flicker part from 1 Hz is counted, although the part within the tone's own lobe would read
# as signal.
set tone_code [expr {$fs_code / 2.0}]
set scale [expr {1e6 * $tone_code / $unbalanced_code}]
set reference_thermal [expr {$scale * sqrt([dict get $averages bias])}]
set reference_flicker [expr {$scale * sqrt([dict get $averages bias_flicker])}]
set reference [expr {hypot($reference_thermal, $reference_flicker)}]
if {!($reference_thermal > 0)} {
    fail "the bias noise at the unbalanced code is not positive"
}
puts [format "tone_rms_code = %.4g" $tone_code]
puts [format "reference_thermal_uvrms = %.4g" $reference_thermal]
puts [format "reference_flicker_uvrms = %.4g" $reference_flicker]
puts [format "reference_uvrms = %.4g" $reference]
puts "note: reference_uvrms is an estimate, .noise averaged over $phases operating points spread over one replica period, thermal and flicker"

# zero input, where the code averages to balanced
puts [format "vn_uvrms = %.4g" $balanced]

# Budget of the terms referred to the input in 250 kHz, each an estimate from .noise and the ring
# formula. The DAC unit flicker is the static figure at the balanced code, before the rotation
# and the chop move it; the model bench prints what reaches the band.
set groups [noise_groups [file join $directory noise_balanced.txt]]
set ring [expr {1e6 * sqrt($cco_squared / 2.0)}]
set budget [list \
    cco_p $ring "CCO_P phase diffusion" \
    cco_n $ring "CCO_N phase diffusion" \
    rin [expr {1e6 * sqrt([dict get $groups rin])}] "Rin thermal" \
    dac_thermal [expr {1e6 * sqrt([dict get $groups dac])}] "DAC units, thermal" \
    dac_flicker [expr {1e6 * sqrt([dict get $groups dac_flicker])}] "DAC units, flicker, static" \
    bias_thermal $reference_thermal "bias, thermal, at the tone's rms code" \
    bias_flicker $reference_flicker "bias, flicker, at the tone's rms code"]
set lines [list "term | uVrms in 250 kHz, estimate"]
foreach {name value label} $budget {
    puts [format "budget_%s_uvrms = %.4g" $name $value]
    lappend lines [format "%s | %.1f" $label $value]
}
set channel [open [file join $directory budget.txt] w]
puts $channel [join $lines \n]
close $channel
