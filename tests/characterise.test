package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl characterise.tcl]

proc near {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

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

test diffusion-known {white FM from the ring formula with the noise bench's Vchar} -body {
    # swing 0.56 V and Vt 0.26 V give (0.28 - 0.26) * 1.5, under the weak-inversion floor
    # 2 * 1.3 * kT/q, so Vchar is 67.2 mV at 300 K and the excess factor 8/3 * 0.56 / Vchar
    set kelvin 300.0
    set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set vchar [expr {2.0 * 1.3 * $thermal}]
    set excess [expr {8.0 / 3.0 * 0.56 / $vchar}]
    set expected [expr {2.0 * $excess * 1.380649e-23 * $kelvin / (0.53 * 76e-6) * 19e6 * 19e6}]
    near $expected [characterise::diffusion 19e6 76e-6 0.53 0.56 0.26 $kelvin] 1e-12
} -result 1

test diffusion-moderate {above the floor Vchar is the overdrive over gamma} -body {
    set vchar [expr {(0.28 - 0.1) * 1.5}]
    set excess [expr {8.0 / 3.0 * 0.56 / $vchar}]
    set expected [expr {2.0 * $excess * 1.380649e-23 * 300.0 / (0.53 * 76e-6) * 19e6 * 19e6}]
    near $expected [characterise::diffusion 19e6 76e-6 0.53 0.56 0.1 300.0] 1e-12
} -result 1

test diffusion-power {twice the ring power halves the frequency noise} -body {
    set low [characterise::diffusion 19e6 76e-6 0.53 0.56 0.1 300.0]
    set high [characterise::diffusion 19e6 152e-6 0.53 0.56 0.1 300.0]
    near 2.0 [expr {$low / $high}] 1e-12
} -result 1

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
