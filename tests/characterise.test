package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl characterise.tcl]

proc near {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# lists of numbers equal within a part in a million
proc close_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || ![near $want $got 1e-6]} {
            return 0
        }
    }
    return 1
}
customMatch close close_match

# polynomial fit

test polynomial-known {a cubic is fitted exactly, about its own centre} -body {
    set xs {40e-6 60e-6 76e-6 90e-6 110e-6}
    set ys [lmap x $xs {expr {19e6 + 0.11e12 * ($x - 76e-6) - 4e14 * ($x - 76e-6) ** 2 + 2e18 * ($x - 76e-6) ** 3}}]
    lassign [characterise::polynomial $xs $ys 76e-6 3] fit worst
    lassign $fit c0 c1 c2 c3
    list [near 19e6 $c0 1e-9] [near 0.11e12 $c1 1e-6] [near -4e14 $c2 1e-5] [near 2e18 $c3 1e-4] [expr {$worst < 1e-3}]
} -result {1 1 1 1 1}

test polynomial-slope-sign {a falling line gives a negative slope and no higher terms} -body {
    lassign [characterise::polynomial {1.0 2.0 3.0 4.0 5.0} {10.0 8.0 6.0 4.0 2.0} 3.0 3] fit
    lassign $fit c0 c1 c2 c3
    list [near 6.0 $c0 1e-12] [near -2.0 $c1 1e-12] [expr {abs($c2) < 1e-12}] [expr {abs($c3) < 1e-12}]
} -result {1 1 1 1}

test polynomial-residual {a point off the curve shows as the largest residual} -body {
    lassign [characterise::polynomial {1.0 2.0 3.0 4.0 5.0} {1.0 4.0 9.0 16.0 25.5} 3.0 2] fit worst
    expr {$worst > 0.1 && $worst < 0.5}
} -result 1

test polynomial-too-few {three points cannot fix a cubic} -body {
    characterise::polynomial {1.0 2.0 3.0} {1.0 2.0 3.0} 2.0 3
} -returnCodes error -match glob -result {*needs 4 or more points*}

# figures of a log

test figures-read {echoed figures are read by name} -body {
    characterise::figures "f_p0 = 1.9193E+07\nvt_v = 0.227\nother line\n" {vt_v f_p0}
} -result {vt_v 0.227 f_p0 1.9193E+07}

test figures-missing {a figure that was not printed fails} -body {
    characterise::figures "f_p0 = 1.9e7\n" {f_p0 f_n0}
} -returnCodes error -match glob -result {*printed no f_n0*}

test figures-garbled {a figure that is not a number fails} -body {
    characterise::figures "f_p0 = 1.9e7x\n" {f_p0}
} -returnCodes error -match glob -result {*not a finite number*}

test figures-empty {an empty echo fails, as a measure that never ran leaves it} -body {
    characterise::figures "vbp_v = \n" {vbp_v}
} -returnCodes error -match glob -result {*printed no vbp_v*}

test figures-failed-measure {a failed measure fails even when an old value is printed} -body {
    characterise::figures " meas tran t1p0 when v(outp)=0.6 rise=1 td=1u failed!\nf_p0 = 1.9e7\n" {f_p0}
} -returnCodes error -match glob -result {*measure t1p0 failed*}

test figures-measure-error {an out-of-interval measure fails} -body {
    characterise::figures "Error: measure  tx  when(WHEN) : out of interval\ntx_v = 1.0\n" {tx_v}
} -returnCodes error -match glob -result {*measure tx failed*}

test figures-nan {a figure of nan fails} -body {
    characterise::figures "f_p0 = nan\n" {f_p0}
} -returnCodes error -match glob -result {*not a finite number*}

# noise groups

set noise_log {
inoise_total = 3.0e-05
inoise_total_n.xrin.xr1 = 3.0e-06
inoise_total_n.xrin.xr1_thermal = 3.0e-06
inoise_total_n.xrin.xr2 = 4.0e-06
inoise_total_n.xrin.xr2_thermal = 4.0e-06
inoise_total_n.xdac.x0.nsg13_lv_pmos = 2.0e-05
inoise_total_n.xdac.x0.nsg13_lv_pmos_flicker = 0.0
inoise_total_n.xdac.x0.nsg13_lv_pmos_flicker = 1.5e-05
inoise_total_n.xdac.x0.nsg13_lv_pmos_idid = 1.2e-05
inoise_total_n.xdac.x0.nsg13_lv_pmos_igs = 5.0e-06
inoise_total_rsrcp = 9.0e-06
}

test noise-groups {device totals are skipped, flicker is kept apart and other devices are left out} -body {
    set groups [characterise::noise_groups $noise_log inoise_total {n.xrin.* rin n.xdac.* dac}]
    list [near 5.0e-6 [expr {sqrt([dict get $groups rin])}] 1e-9] \
        [near 13.0e-6 [expr {sqrt([dict get $groups dac])}] 1e-9] \
        [near 15.0e-6 [expr {sqrt([dict get $groups dac_flicker])}] 1e-9] \
        [dict get $groups rin_flicker]
} -result {1 1 1 0.0}

test noise-groups-empty {a log without contributions fails} -body {
    characterise::noise_groups "nothing here\n" inoise_total {n.xrin.* rin}
} -returnCodes error -match glob -result {*no contributions*}

test noise-groups-garbled {a contribution that is not a number fails} -body {
    characterise::noise_groups "inoise_total_n.xrin.xr1 = 3.0e-0x6\n" inoise_total {n.xrin.* rin}
} -returnCodes error -match glob -result {*not a number*}

# noise spectra and the flicker fit

# a wrdata file as ngspice writes it, densities in V/rtHz: a MOS whose flicker is K / f^alpha in
# power over a white thermal floor, a kit resistor whose names hold spaces, and a source outside
# the patterns
proc spectra_file {name k alpha white {garble ""}} {
    set header [list frequency frequency inoise_spectrum onoise_n.xbias.xm1.nsg13_lv_pmos \
        onoise_n.xbias.xm1.nsg13_lv_pmos_flicker onoise_n.xbias.xm1.nsg13_lv_pmos_flicker \
        onoise_n.xbias.xm1.nsg13_lv_pmos_idid "onoise_n.xbias.xr1.nr1_body 1/f noise" \
        "onoise_n.xbias.xr1.nr1_body thermal noise" onoise_n.xdac.x0.nsg13_lv_pmos_idid onoise_spectrum]
    set lines [list " [join $header {  }]"]
    for {set point 0} {$point <= 50} {incr point} {
        set f [expr {10.0 ** ($point / 10.0)}]
        set flicker [expr {sqrt($k * $f ** -$alpha)}]
        set thermal [expr {sqrt($white)}]
        set row [list $f $f 1.0 [expr {hypot($flicker, $thermal)}] 0.0 $flicker $thermal \
            [expr {1e-3 * $flicker}] [expr {1e-3 * $thermal}] 7.0 [expr {hypot($flicker, $thermal)}]]
        set row [lmap value $row {format %.10e $value}]
        if {$garble ne "" && $point == 20} {
            lset row 5 $garble
        }
        lappend lines " [join $row {  }]"
    }
    set path [file join [file dirname [info script]] cases $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test noise-spectra-groups {densities are squared and summed per group, device totals and other groups left out} -body {
    set spectra [characterise::noise_spectra [spectra_file spectra_known.txt 1e-10 1.0 4e-15] {n.xbias.* bias}]
    set f [lindex [dict get $spectra frequency] 10]
    list [near 10.0 $f 1e-9] [near [expr {1.000001 * 1e-11}] [lindex [dict get $spectra bias_flicker] 10] 1e-6] \
        [near [expr {1.000001 * 4e-15}] [lindex [dict get $spectra bias] 10] 1e-6] [llength [dict get $spectra frequency]]
} -result {1 1 1 51}

test flicker-fit-known {K and alpha of a 1/f^1.2 density over the decades where it dominates} -body {
    set spectra [characterise::noise_spectra [spectra_file spectra_steep.txt 3e-10 1.2 4e-15] {n.xbias.* bias}]
    set fit [characterise::flicker_fit [dict get $spectra frequency] [dict get $spectra bias_flicker] \
        [dict get $spectra bias]]
    # K f^-1.2 meets the floor at (3e-10 / 4e-15)^(1 / 1.2), 11.6 kHz
    list [near 3e-10 [dict get $fit k] 1e-5] [near 1.2 [dict get $fit alpha] 1e-6] \
        [near 10e3 [dict get $fit to_hz] 1e-6] [near 4e-15 [dict get $fit thermal] 1e-5] \
        [expr {[dict get $fit residual_db] < 1e-4}]
} -result {1 1 1 1 1}

test flicker-fit-buried {a flicker density under the floor over most of the sweep fails} -body {
    set spectra [characterise::noise_spectra [spectra_file spectra_buried.txt 1e-14 1.0 4e-15] {n.xbias.* bias}]
    characterise::flicker_fit [dict get $spectra frequency] [dict get $spectra bias_flicker] [dict get $spectra bias]
} -returnCodes error -match glob -result {*less than a decade*}

test flicker-fit-flat {a slope outside 0 to 2 fails} -body {
    characterise::flicker_fit {1 10 100 1000} {1e-10 1e-10 1e-10 1e-10} {1e-15 1e-15 1e-15 1e-15}
} -returnCodes error -match glob -result {*slope of * outside 0 to 2*}

test noise-spectra-garbled {a density that is not a number fails} -body {
    characterise::noise_spectra [spectra_file spectra_garbled.txt 1e-10 1.0 4e-15 1.2e-0x6] {n.xbias.* bias}
} -returnCodes error -match glob -result {*'1.2e-0x6' is not a number*}

test noise-spectra-missing {a run that wrote no spectra fails} -body {
    characterise::noise_spectra [file join [file dirname [info script]] cases no_such_spectra.txt] {n.xbias.* bias}
} -returnCodes error -match glob -result {no noise spectra in *}

test noise-spectra-no-group {a file with no source of the group fails} -body {
    characterise::noise_spectra [spectra_file spectra_other.txt 1e-10 1.0 4e-15] {n.xcco.* cco}
} -returnCodes error -match glob -result {*holds no noise sources of cco*}

# SRO crossings

# crossing times of one window that opens between two crossings, from phases in ring order
proc window_times {phases period opened} {
    set values {}
    set taps {1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0}
    # ph0 rises at 0 and the first half of the list's crossings fall on the other edge
    set edges [concat [lrepeat 8 rise] fall [lrepeat 8 fall] rise]
    foreach phase $phases tap $taps edge $edges {
        set time [expr {$phase * $period}]
        if {$time <= $opened} {
            set time [expr {$time + $period}]
        }
        dict set values tx_${edge}$tap $time
    }
    return $values
}

set uneven {0.05 0.11 0.16 0.23 0.28 0.34 0.39 0.45 0.5 0.56 0.61 0.67 0.72 0.78 0.83 0.89 0.94 1.0}

test crossings-any-start {a window opening anywhere gives the phases from the ph0 rise, in ring order} -body {
    set result {}
    foreach opened {-1e-9 0.3e-6 0.77e-6} {
        set values [window_times $::uneven 0.8e-6 $opened]
        set phases [characterise::crossing_phases $values x 0.8e-6]
        lappend result [expr {[llength $phases] == 18}]
        foreach want $::uneven got $phases {
            if {abs($want - $got) > 1e-9} {
                lappend result "$want $got"
            }
        }
    }
    return $result
} -result {1 1 1}

test crossings-out-of-order {two exchanged taps fail} -body {
    set values [window_times $::uneven 0.8e-6 0.3e-6]
    set rise3 [dict get $values tx_rise3]
    dict set values tx_rise3 [dict get $values tx_rise4]
    dict set values tx_rise4 $rise3
    characterise::crossing_phases $values x 0.8e-6
} -returnCodes error -match glob -result {*out of ring order*}

test crossings-wrong-period {a period read at half its length folds the crossings out of order} -body {
    characterise::crossing_phases [window_times $::uneven 0.8e-6 0.3e-6] x 0.4e-6
} -returnCodes error -match glob -result {*out of ring order*}

# ring formula

test diffusion-known {white FM from the ring formula with a given Vchar} -body {
    # swing 0.56 V and Vchar 0.12 V give an excess factor 8/3 * 0.56 / 0.12
    set excess [expr {8.0 / 3.0 * 0.56 / 0.12}]
    set expected [expr {2.0 * $excess * 1.380649e-23 * 300.0 / (0.53 * 76e-6) * 19e6 * 19e6}]
    near $expected [characterise::diffusion 19e6 76e-6 0.53 0.56 0.12 300.0] 1e-12
} -result 1

test diffusion-power {twice the ring power halves the frequency noise} -body {
    set low [characterise::diffusion 19e6 76e-6 0.53 0.56 0.1 300.0]
    set high [characterise::diffusion 19e6 152e-6 0.53 0.56 0.1 300.0]
    near 2.0 [expr {$low / $high}] 1e-12
} -result 1

# characteristic voltage of the ring devices

set thermal_300 [expr {1.380649e-23 * 300.0 / 1.602176634e-19}]

test vchar-weak-inversion {ID/gm = n kT/q and gamma = n/2 give 4kT/q whatever n} -body {
    set low [characterise::device_vchar [expr {1.2 * $thermal_300}] 0.6]
    set high [characterise::device_vchar [expr {1.6 * $thermal_300}] 0.8]
    list [near [expr {4.0 * $thermal_300}] $low 1e-12] [near [expr {4.0 * $thermal_300}] $high 1e-12]
} -result {1 1}

test vchar-square-law {ID/gm = overdrive / 2 gives the overdrive over gamma} -body {
    characterise::device_vchar [expr {0.2 / 2.0}] [expr {2.0 / 3.0}]
} -match close -result 0.3

test vchar-negative {a gm that is not positive fails} -body {
    characterise::device_vchar -0.04 0.6
} -returnCodes error -match glob -result {*must be positive*}

test gamma-known {the white noise of 4 k T gamma gm gives gamma back} -body {
    characterise::device_gamma [expr {4.0 * 1.380649e-23 * 350.0 * 0.7 * 2e-4}] 2e-4 350.0
} -match close -result 0.7

test ring-vchar-both-orders {the ring's Vchar averages 1/Vchar, in either order} -body {
    list [characterise::ring_vchar 0.12 0.06] [characterise::ring_vchar 0.06 0.12]
} -match close -result {0.08 0.08}

test ring-devices-figures {ID/gm from the current and its step, gamma and Vchar of each device} -body {
    # NMOS: 8 uA, 8.2 uA with the gate 5 mV on, so gm 40 uS and ID/gm 0.2 V; PMOS: 0.5 uA, 0.6 uA
    set whites [dict create n [expr {4.0 * 1.380649e-23 * 300.0 * 0.5 * 40e-6}] \
        p [expr {4.0 * 1.380649e-23 * 300.0 * 1.0 * 20e-6}]]
    set figures [characterise::ring_devices_figures {n_id 8e-6 n_id_step 8.2e-6 p_id -0.5e-6 p_id_step -0.6e-6} \
        $whites 300.0]
    lmap name {n_id_over_gm n_gamma n_vchar p_id_over_gm p_gamma p_vchar vchar vchar_both} {dict get $figures $name}
} -match close -result {0.2 0.5 0.8 0.025 1.0 0.05 0.8 0.0941176}

test ring-devices-missing {a device without its stepped current fails} -body {
    characterise::ring_devices_figures {n_id 8e-6 n_id_step 8.2e-6 p_id -0.5e-6} {n 1e-24 p 1e-24} 300.0
} -returnCodes error -match glob -result {*no p_id_step*}

test ring-devices-falling {a current that falls as the gate rises fails} -body {
    characterise::ring_devices_figures {n_id 8e-6 n_id_step 7.9e-6 p_id -0.5e-6 p_id_step -0.6e-6} {n 1e-24 p 1e-24} 300.0
} -returnCodes error -match glob -result {*NMOS gives ID*}

set device_noise {
onoise_total = 1.0e-09
onoise_total_n.xnp.nsg13_lv_nmos = 2.7e-06
onoise_total_n.xnp.nsg13_lv_nmos_flicker = 0.0
onoise_total_n.xnp.nsg13_lv_nmos_flicker = 4.0e-10
onoise_total_n.xnp.nsg13_lv_nmos_idid = 6.0e-10
onoise_total_n.xnp.nsg13_lv_nmos_igig = 8.0e-10
onoise_total_n.xpp.nsg13_lv_pmos = 8.0e-07
onoise_total_n.xpp.nsg13_lv_pmos_flicker = 1.0e-10
onoise_total_n.xpp.nsg13_lv_pmos_idid = 2.0e-10
onoise_total_n.xpp.nsg13_lv_pmos_rgate = 0.0
}

test white-densities-known {each device's sources but flicker, over the band} -body {
    set whites [characterise::white_densities $device_noise {xnp xpp} 0.2e6]
    list [dict get $whites xnp] [dict get $whites xpp]
} -match close -result {5e-24 2e-25}

test white-densities-missing {a device that .noise did not print fails} -body {
    characterise::white_densities $device_noise {xnp xnn} 0.2e6
} -returnCodes error -match glob -result {*no sources of xnn*}

test white-densities-garbled {a contribution that is not a number fails} -body {
    characterise::white_densities [string map {6.0e-10 6.0e-1x} $device_noise] {xnp} 0.2e6
} -returnCodes error -match glob -result {*not a finite number*}


# DAC delay

proc delay_log {args} {
    set values [dict create clock_first 20.25e-9 clock_second 82.75e-9 current_before 69.3e-6 \
        current_on 77.0e-6 current_after 69.31e-6 unit_rise 21.15e-9 unit_fall 83.35e-9]
    foreach {name value} $args {
        if {$value eq "-"} {
            dict unset values $name
        } else {
            dict set values $name $value
        }
    }
    set log "Doing analysis at TEMP = 27.000000\n"
    dict for {name value} $values {
        append log "$name = $value\n"
    }
    return $log
}

test dac-delay-known {each edge's delay from its own clock edge, in periods, and their mean} -body {
    set delay [characterise::dac_delay_read [delay_log]]
    list [near 0.0144 [dict get $delay rise_periods] 1e-9] [near 0.0096 [dict get $delay fall_periods] 1e-9] \
        [near 0.012 [dict get $delay periods] 1e-9] [near 7.7e-6 [dict get $delay unit_a] 1e-9]
} -result {1 1 1 1}

test dac-delay-missing {a delay measure that printed nothing fails} -body {
    characterise::dac_delay_read [delay_log unit_fall -]
} -returnCodes error -match glob -result {*printed no unit_fall*}

test dac-delay-garbled {a garbled clock crossing fails} -body {
    characterise::dac_delay_read [delay_log clock_first 2.025e-8x]
} -returnCodes error -match glob -result {*not a finite number*}

test dac-delay-failed-measure {a failed measure fails even when an old value is printed} -body {
    characterise::dac_delay_read "meas tran unit_rise when i(voutn)=7.3e-05 rise=last from=19n to=65n failed!\n[delay_log]"
} -returnCodes error -match glob -result {*measure unit_rise failed*}

test dac-delay-wrong-edge {a current crossing read a period late fails} -body {
    characterise::dac_delay_read [delay_log unit_rise 83.65e-9]
} -returnCodes error -match glob -result {*rising clock edge by * periods, outside 0 to 0.5*}

test dac-delay-before-edge {a current crossing before its clock edge fails} -body {
    characterise::dac_delay_read [delay_log unit_fall 82.0e-9]
} -returnCodes error -match glob -result {*falling clock edge by -* periods*}

test dac-delay-sign {a unit that leaves outn on the first edge fails} -body {
    characterise::dac_delay_read [delay_log current_on 61.6e-6 current_after 69.3e-6]
} -returnCodes error -match glob -result {*moved no current to outn*}

test dac-delay-no-return {a unit that stays at outn after the second edge fails} -body {
    characterise::dac_delay_read [delay_log current_after 77.0e-6]
} -returnCodes error -match glob -result {*did not return*}

cleanupTests
