namespace eval characterise {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable band 250e3
    variable period_s 62.5e-9
    variable source_ohm 100.0
    # the ring formula's eta
    variable eta 1.0
    # A dec sweep stops at its last grid point below its stop, 199.5 kHz for 1 Hz to 250 kHz, so
    # the .noise sweeps start at 250 kHz / 10^5.4, where their grid meets 250 kHz.
    variable sweep_start 0.9952679
    # gate step for gm at the ring devices' operating point
    variable device_step 0.005
    # input side voltages of the CCO sweep; the middle one is the common mode
    variable sides {0.2 0.4 0.6 0.8 1.0}
    # each level settles for 50 ns and is read over two periods; the first also starts the rings
    variable settle_s 0.55e-6
    variable level_s 0.3e-6
    variable window_s 0.25e-6
    # long enough for the bias loop to settle at the slow corner
    variable bias_settle_s 2.2e-6
}

proc characterise::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc characterise::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Kit cells that the netlist does not hold already are copied from the kit's own netlist, since a
# bench's netlist holds only the kit cells that its listed cells use.
proc characterise::kit_cells {folder netlist cells} {
    set text [read_text $netlist]
    set missing {}
    foreach cell $cells {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
            lappend missing $cell
        }
    }
    if {[llength $missing] == 0} {
        return ""
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, and the netlist lacks $missing"
    }
    set kit [read_text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
    set copied ""
    foreach cell $missing {
        set inside 0
        set found 0
        foreach line [split $kit \n] {
            if {!$inside && [regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
                set inside 1
                set found 1
            }
            if {$inside} {
                append copied $line\n
                if {[regexp -nocase {^\.ends} $line]} {
                    break
                }
            }
        }
        if {!$found} {
            error "the kit has no $cell"
        }
    }
    set path [file join $folder kit_cells.spice]
    write_text $path $copied
    return ".include $path\n"
}

# one deck a folder, run on one thread; the CPU time is the shell's
proc characterise::run_deck {folder title header netlist body {cells {}}} {
    file mkdir $folder
    write_text [file join $folder run.sp] \
        "$title\n.include $header\n.include $netlist\n[kit_cells $folder $netlist $cells]$body\n.end\n"
    foreach file {run.log cpu.txt} {
        file delete [file join $folder $file]
    }
    set status [catch {
        exec bash -c "cd [list $folder] && { time -p ngspice -b run.sp > run.log 2>&1 ; } 2> cpu.txt"
    } message]
    set log [read_text [file join $folder run.log]]
    if {$status} {
        error "$folder: ngspice exited with an error: [string range $message 0 200]"
    }
    foreach pattern {{Timestep too small} {^\s*[Ee]rror} {simulation interrupted} {[Aa]borted} {no such command}} {
        if {[regexp -line -- "^.*$pattern.*$" $log line]} {
            error "$folder: [string trim $line]"
        }
    }
    set times [read_text [file join $folder cpu.txt]]
    if {![regexp {user\s+([0-9.]+)} $times -> user] || ![regexp {sys\s+([0-9.]+)} $times -> system]} {
        error "$folder: no CPU time in cpu.txt"
    }
    return [list $log [expr {$user + $system}]]
}

# every named figure must be printed once as a finite number, because a failed measure keeps an old value
proc characterise::figures {log names} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*\.?meas\S*\s+\S+\s+(\S+)\s.*failed!} $line -> name]
                || [regexp {^Error: measure\s+(\S+)} $line -> name]} {
            error "measure $name failed"
        }
    }
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "$name is printed twice"
            }
            dict set found $name $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "the deck printed no $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name is not a finite number: '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# least-squares polynomial y = c0 + c1 d + ... + cn d^n with d = x - x0, by the normal equations
# on a scaled d; returns the coefficients and the largest residual
proc characterise::polynomial {xs ys x0 degree} {
    set terms [expr {$degree + 1}]
    if {[llength $xs] < $terms || [llength $xs] != [llength $ys]} {
        error "a degree-$degree fit needs [expr {$degree + 1}] or more points"
    }
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs($x - $x0))}]
    }
    if {$scale == 0} {
        error "the fit's points all lie at x0"
    }
    set matrix {}
    for {set row 0} {$row < $terms} {incr row} {
        set line {}
        for {set column 0} {$column <= $terms} {incr column} {
            set sum 0.0
            foreach x $xs y $ys {
                set d [expr {($x - $x0) / $scale}]
                set sum [expr {$sum + pow($d, $row) * ($column < $terms ? pow($d, $column) : $y)}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $terms} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $terms} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0} {
            error "the fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $terms} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $terms} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $terms} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $terms] / [lindex $matrix $row $row] / pow($scale, $row)}]
    }
    set worst 0.0
    foreach x $xs y $ys {
        set fitted 0.0
        set k 0
        foreach c $coefficients {
            set fitted [expr {$fitted + $c * pow($x - $x0, $k)}]
            incr k
        }
        set worst [expr {max($worst, abs($fitted - $y))}]
    }
    list $coefficients $worst
}

# Two rings, each fed at its top by nine DAC units through their switches and by Rin from a side
# voltage that steps through the sweep, so the top current covers the loop's range. An ideal
# current source at the top stops the ring's transient, so the real units feed it.
proc characterise::cco {folder header netlist vbp} {
    variable sides
    variable settle_s
    variable level_s
    variable window_s
    set middle [expr {[llength $sides] / 2}]
    set order [concat [lindex $sides $middle] [lreplace $sides $middle $middle]]
    set points {}
    set time 0.0
    foreach side $order {
        lappend points $time $side [expr {$time + ($time == 0.0 ? $settle_s : $level_s)}] $side
        set time [expr {$time + ($time == 0.0 ? $settle_s : $level_s) + 5e-9}]
    }
    set stop [expr {$time - 5e-9}]

    set body "vdd vdd 0 {vdd}\n"
    append body "ven en 0 pwl(0 0 10n 0 11n {vdd})\n"
    append body "vbias vbp 0 $vbp\n"
    append body "vside side 0 pwl([join $points])\n"
    append body "xrin side side rinp rinn 0 rin\n"
    append body "vrinp rinp topp 0\n"
    append body "vrinn rinn topn 0\n"
    foreach ring {p n} {
        for {set unit 0} {$unit < 9} {incr unit} {
            append body "xu${ring}$unit s${ring}$unit vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1\n"
            append body "xs${ring}$unit w${ring}$unit 0 s${ring}$unit vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1\n"
            append body "xw${ring}$unit top${ring} 0 w${ring}$unit vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1\n"
        }
        append body "vsense$ring top$ring ring$ring 0\n"
        append body "xcco$ring ring$ring out$ring en vdd 0 cco\n"
    }
    # the pfd's inputs as the rings' load, held disabled
    append body "xload outp outn loadup loaddn 0 vdd 0 pfd\n"
    append body ".options reltol=1e-3\n"
    append body ".save v(outp) v(outn) v(ringp) v(ringn) v(side) v(xccop.a5) v(xccon.a5) i(vsensep) i(vsensen) i(vrinp) i(vrinn)\n"
    append body ".tran 0.1n $stop 0 0.25n\n"
    append body ".control\nrun\n"
    set names {}
    set ends {}
    set start 0.0
    set index 0
    foreach side $order {
        set length [expr {$start == 0.0 ? $settle_s : $level_s}]
        set from [expr {$start + $length - $window_s}]
        foreach ring {p n} {
            append body "meas tran t1${ring}$index when v(out$ring)=0.6 rise=1 td=$from\n"
            append body "meas tran t2${ring}$index when v(out$ring)=0.6 rise=3 td=$from\n"
            append body "let f_${ring}$index = 2 / (t2${ring}$index - t1${ring}$index)\n"
            append body "meas tran v_${ring}$index avg v(ring$ring) from=t1${ring}$index to=t2${ring}$index\n"
            append body "meas tran i_${ring}$index avg i(vsense$ring) from=t1${ring}$index to=t2${ring}$index\n"
            append body "meas tran r_${ring}$index avg i(vrin$ring) from=t1${ring}$index to=t2${ring}$index\n"
            append body "meas tran s_${ring}$index avg v(side) from=t1${ring}$index to=t2${ring}$index\n"
            append body "echo \"irin_${ring}$index = \$&r_${ring}$index\"\n"
            append body "echo \"side_${ring}$index = \$&s_${ring}$index\"\n"
            append body "echo \"f_${ring}$index = \$&f_${ring}$index\"\n"
            append body "echo \"tend_${ring}$index = \$&t2${ring}$index\"\n"
            append body "echo \"vtop_${ring}$index = \$&v_${ring}$index\"\n"
            append body "echo \"itop_${ring}$index = \$&i_${ring}$index\"\n"
            lappend names f_${ring}$index vtop_${ring}$index itop_${ring}$index irin_${ring}$index side_${ring}$index \
                tend_${ring}$index
            lappend ends tend_${ring}$index [expr {$start + $length}]
            if {$index == 0} {
                append body "meas tran tapmax_$ring max v(xcco$ring.a5) from=t1${ring}0 to=t2${ring}0\n"
                append body "meas tran tapmin_$ring min v(xcco$ring.a5) from=t1${ring}0 to=t2${ring}0\n"
                append body "let swing_$ring = tapmax_$ring - tapmin_$ring\n"
                append body "echo \"swing_$ring = \$&swing_$ring\"\n"
                lappend names swing_$ring
            }
        }
        set start [expr {$start + $length + 5e-9}]
        incr index
    }
    append body "quit\n.endc"
    lassign [run_deck $folder "cco characterisation, two rings over [llength $sides] top currents" \
        $header $netlist $body] log cpu
    set values [figures $log $names]
    foreach {name end} $ends {
        if {[dict get $values $name] > $end} {
            error "a CCO reading ran past its level: $name [dict get $values $name] s against $end s"
        }
    }

    # sorted by current, for the fits
    set result [dict create cpu_s $cpu]
    foreach ring {p n} {
        set rows {}
        for {set index 0} {$index < [llength $order]} {incr index} {
            lappend rows [list [dict get $values itop_${ring}$index] [dict get $values f_${ring}$index] \
                [dict get $values vtop_${ring}$index] [dict get $values irin_${ring}$index] \
                [dict get $values side_${ring}$index]]
        }
        set rows [lsort -real -index 0 $rows]
        # Rin from the lowest and highest side voltages
        lassign [lindex $rows 0] - - vlow ilow slow
        lassign [lindex $rows end] - - vhigh ihigh shigh
        if {!($ihigh - $ilow > 0)} {
            error "the current through Rin does not rise with the side voltage"
        }
        dict set result $ring rin [expr {(($shigh - $vhigh) - ($slow - $vlow)) / ($ihigh - $ilow)}]
        dict set result $ring current [lmap row $rows {lindex $row 0}]
        dict set result $ring frequency [lmap row $rows {lindex $row 1}]
        dict set result $ring vtop [lmap row $rows {lindex $row 2}]
        dict set result $ring centre_current [dict get $values itop_${ring}0]
        dict set result $ring centre_frequency [dict get $values f_${ring}0]
        dict set result $ring centre_vtop [dict get $values vtop_${ring}0]
        dict set result $ring swing [dict get $values swing_$ring]
        set previous ""
        foreach row $rows {
            if {$previous ne "" && ([lindex $row 1] <= [lindex $previous 1] || [lindex $row 2] <= [lindex $previous 2])} {
                error "the ring's frequency or top voltage does not rise with its current: $rows"
            }
            set previous $row
        }
    }
    return $result
}

# Both SROs with sampler loads on every tap and their leg biases held at the bias block's values,
# at fH and then at fL. In each window every tap's first rising and falling crossing of the
# flip-flop's D threshold is taken, which spans one period wherever the ring stands when the
# window opens, and the earliest crossing's next one of the same edge gives the period, so a
# window lasts a little over one period. The windows hold fH down to 1.9 MHz and fL down to 0.78 MHz.
proc characterise::sro {folder header netlist vbn vbc {fh_start 0.25e-6} {fl_start 0.95e-6} {stop 2.35e-6}} {
    set body "vdd vdd 0 {vdd}\n"
    append body "vbiasn vbn 0 $vbn\n"
    append body "vbiasc vbc 0 $vbc\n"
    append body "venable enable_source 0 pwl(0 0 15n 0 16n {vdd})\n"
    append body "renable enable_source en 1k\n"
    set low_at [expr {$fl_start - 0.15e-6}]
    append body "vcontrol control_source 0 pwl(0 0 5n {vdd} $low_at {vdd} [expr {$low_at + 0.1e-9}] 0)\n"
    set saves {}
    foreach ring {a b} {
        append body "xdrive$ring ctl$ring control_source vdd 0 sg13g2_buf_4\n"
        set taps {}
        for {set tap 0} {$tap < 9} {incr tap} {
            lappend taps ${ring}ph$tap
            append body "xload${ring}$tap q${ring}$tap 0 ${ring}ph$tap vdd vdd 0 sg13g2_dfrbpq_1\n"
            lappend saves v(${ring}ph$tap)
        }
        append body "xsro$ring ctl$ring [join $taps] vbn vbc en vdd 0 sro\n"
    }
    # D threshold of the flip-flop, master transparent with the clock held low
    append body "vdthr dthr 0 pwl(0 0 $stop {vdd})\n"
    append body "xthr qthr 0 dthr vdd vdd 0 sg13g2_dfrbpq_1\n"
    append body ".options reltol=1e-3\n"
    append body ".save v(dthr) v(xthr.db) v(vdd) [join $saves]\n"
    append body ".tran 0.1n $stop 0 0.25n\n"
    append body ".control\nrun\n"
    append body "meas tran vsupply find v(vdd) at=10n\n"
    append body "let vmid = vsupply / 2\n"
    append body "meas tran vth find v(dthr) when v(xthr.db)=\$&vmid fall=1\n"
    append body "echo \"vth_d_v = \$&vth\"\n"
    set names {vth_d_v}
    set ends {}
    foreach ring {a b} {
        foreach {band from until} [list h $fh_start $low_at l $fl_start $stop] {
            set key ${ring}$band
            append body "let times = vector(18)\n"
            set index 0
            foreach edge {rise fall} {
                for {set tap 0} {$tap < 9} {incr tap} {
                    append body "meas tran t${key}_${edge}$tap when v(${ring}ph$tap)=\$&vth $edge=1 td=$from\n"
                    append body "let times\[$index\] = t${key}_${edge}$tap\n"
                    append body "echo \"t${key}_${edge}$tap = \$&t${key}_${edge}$tap\"\n"
                    lappend names t${key}_${edge}$tap
                    incr index
                }
            }
            append body "let first = vecmin(times)\n"
            set index 0
            foreach edge {rise fall} {
                for {set tap 0} {$tap < 9} {incr tap} {
                    append body "if times\[$index\] = first\n"
                    append body "  meas tran tnext$key when v(${ring}ph$tap)=\$&vth $edge=2 td=$from\n"
                    append body "end\n"
                    incr index
                }
            }
            append body "let period$key = tnext$key - first\n"
            append body "echo \"period$key = \$&period$key\"\n"
            append body "echo \"tend$key = \$&tnext$key\"\n"
            lappend names period$key tend$key
            lappend ends tend$key $until
        }
    }
    append body "quit\n.endc"
    lassign [run_deck $folder "sro characterisation, both rings at fH and fL" $header $netlist $body \
        {sg13g2_dfrbpq_1 sg13g2_buf_4}] log cpu
    set values [figures $log $names]
    foreach {name end} $ends {
        if {[dict get $values $name] > $end} {
            error "an SRO period ran past its window: $name [dict get $values $name] s against $end s"
        }
    }
    set result [dict create cpu_s $cpu vth_v [dict get $values vth_d_v]]
    foreach ring {a b} {
        set bands {}
        foreach band {h l} {
            set key ${ring}$band
            set period [dict get $values period$key]
            if {!($period > 0)} {
                error "SRO $ring: no period at f$band"
            }
            set crossings [crossing_phases [dict get $values] $key $period]
            dict set bands $band [dict create frequency [expr {1.0 / $period}] crossings $crossings]
        }
        dict set result $ring fh [dict get $bands h frequency]
        dict set result $ring fl [dict get $bands l frequency]
        # the model takes one set of crossings, the mean of the two bands
        dict set result $ring crossings [lmap low [dict get $bands l crossings] high [dict get $bands h crossings] {
            expr {($low + $high) / 2.0}
        }]
    }
    return $result
}

# The 18 crossings of one window as fractions of a period after the rising crossing of ph0, in
# ring order (ph1 to ph8, ph0, ph1 to ph8, ph0), the last at exactly 1. Each stage follows the one
# before it, so sorted by phase the taps must run 1, 2, ..., 8, 0 twice.
proc characterise::crossing_phases {values key period} {
    set reference [dict get $values t${key}_rise0]
    set rows {}
    foreach edge {rise fall} {
        for {set tap 0} {$tap < 9} {incr tap} {
            set offset [expr {([dict get $values t${key}_${edge}$tap] - $reference) / $period}]
            set phase [expr {$offset - floor($offset)}]
            if {$edge eq "rise" && $tap == 0} {
                set phase 1.0
            }
            lappend rows [list $phase $tap]
        }
    }
    set rows [lsort -real -index 0 $rows]
    set index 0
    foreach row $rows {
        if {[lindex $row 1] != ($index + 1) % 9} {
            error "the crossings at $key are out of ring order: [lmap row $rows {lindex $row 1}]"
        }
        incr index
    }
    lmap row $rows {lindex $row 0}
}

# The bias block with the DAC array as its load, run until its loop has settled; the node
# voltages at that instant and the vbp noise from .noise there. The replica oscillates, so the
# noise depends on the instant, and the noise bench averages eight; one instant is taken here.
proc characterise::bias {folder header netlist vtop} {
    variable band
    variable sweep_start
    variable bias_settle_s
    set body "vdd vdd 0 {vdd}\n"
    # the reference current is the noise analysis's input, since one without gain to vbp leaves
    # the resistors' contributions unscaled
    append body "iref vdd ref dc 5u ac 1\n"
    append body "ven en 0 {vdd}\n"
    append body "xbias ref en vbp vbn vbc vdd 0 bias\n"
    set sel {}
    set sel_b {}
    foreach half {a b} {
        for {set bit 0} {$bit < 9} {incr bit} {
            lappend sel ${half}$bit
            lappend sel_b ${half}_b$bit
            set one [expr {$bit < 4}]
            append body "vs${half}$bit ${half}$bit 0 [expr {$one ? "{vdd}" : 0}]\n"
            append body "vs${half}_b$bit ${half}_b$bit 0 [expr {$one ? 0 : "{vdd}"}]\n"
        }
    }
    append body "vswap swap 0 0\n"
    append body "vswap_b swap_b 0 {vdd}\n"
    append body "voutp outp 0 $vtop\n"
    append body "voutn outn 0 $vtop\n"
    append body "xdac outp outn [join $sel] [join $sel_b] swap swap_b vbp vdd dac\n"
    append body ".control\n"
    append body "tran 0.5n $bias_settle_s 0 0.5n uic\n"
    foreach node {vbp vbn vbc} {
        append body "meas tran ${node}_mean avg v($node) from=[expr {$bias_settle_s - 0.3e-6}] to=$bias_settle_s\n"
        append body "echo \"${node}_v = \$&${node}_mean\"\n"
    }
    # no node voltage survives the noise analysis, and every later operating point repeats the
    # pre-run, so the voltages come from a transient of their own
    append body "optran 0 0 0 0.5n $bias_settle_s 0\n"
    append body "noise v(vbp) iref dec 10 $sweep_start [expr {1.001 * $band}] 1\n"
    append body [write_spectra spectra.txt]
    append body "setplot noise2\n"
    append body "print all\n"
    append body "quit\n.endc"
    file delete [file join $folder spectra.txt]
    lassign [run_deck $folder "bias block node voltages and vbp noise" $header $netlist $body] log cpu
    set values [figures $log {vbp_v vbn_v vbc_v}]
    set groups [noise_groups $log onoise_total {n.xbias.* bias}]
    if {!([dict get $groups bias] > 0)} {
        error "$folder: no vbp noise from the bias block"
    }
    set spectra [noise_spectra [file join $folder spectra.txt] {n.xbias.* bias}]
    set fit [flicker_fit [dict get $spectra frequency] [dict get $spectra bias_flicker] [dict get $spectra bias]]
    dict create cpu_s $cpu vbp [dict get $values vbp_v] vbn [dict get $values vbn_v] \
        vbc [dict get $values vbc_v] vbp_noise_vrms [expr {sqrt([dict get $groups bias])}] \
        vbp_flicker_vrms [expr {sqrt([dict get $groups bias_flicker])}] vbp_flicker $fit
}

# The 18 unit currents into a node held at the rings' top voltage, with vbp at its value in the
# CCO run, and each unit's gm/Id from a small step of vbp. Unit k alone is steered to outn.
proc characterise::dac {folder header netlist vbp vtop} {
    set body "vdd vdd 0 {vdd}\n"
    append body "vbias vbp 0 $vbp\n"
    append body "voutp outp 0 $vtop\n"
    append body "voutn outn 0 $vtop\n"
    set sel {}
    set sel_b {}
    for {set unit 0} {$unit < 18} {incr unit} {
        lappend sel sel$unit
        lappend sel_b sel_b$unit
    }
    append body "xdut outp outn [join $sel] [join $sel_b] swap swap_b vbp vdd dac\n"
    append body "vstep k 0 0\n"
    append body "vswap swap 0 0\n"
    append body "vswap_b swap_b 0 {vdd}\n"
    # half A reaches outn through a_one and half B through b_zero while swap is low
    for {set unit 0} {$unit < 18} {incr unit} {
        set on "u(0.5 - abs(v(k) - $unit))"
        if {$unit < 9} {
            append body "bsel$unit sel$unit 0 v = {vdd} * $on\n"
            append body "bsel_b$unit sel_b$unit 0 v = {vdd} * (1 - $on)\n"
        } else {
            append body "bsel$unit sel$unit 0 v = {vdd} * (1 - $on)\n"
            append body "bsel_b$unit sel_b$unit 0 v = {vdd} * $on\n"
        }
    }
    append body ".options reltol=1e-4\n"
    append body ".control\n"
    append body "dc vstep 0 17 1\n"
    append body "let units = i(voutn)\n"
    append body "let total = i(voutn) + i(voutp)\n"
    for {set unit 0} {$unit < 18} {incr unit} {
        append body "let u$unit = units\[$unit\]\n"
        append body "echo \"unit$unit = \$&u$unit\"\n"
    }
    append body "let total_mid = total\[0\]\n"
    append body "echo \"total_mid = \$&total_mid\"\n"
    foreach {name step} {total_low -0.005 total_high 0.005} {
        append body "alter vbias dc = [expr {$vbp + $step}]\n"
        append body "op\n"
        append body "let $name = i(voutn) + i(voutp)\n"
        append body "echo \"$name = \$&$name\"\n"
    }
    append body "quit\n.endc"
    set names {total_mid total_low total_high}
    for {set unit 0} {$unit < 18} {incr unit} {
        lappend names unit$unit
    }
    lassign [run_deck $folder "dac unit currents at the rings' top voltage" $header $netlist $body] log cpu
    set values [figures $log $names]
    set units {}
    for {set unit 0} {$unit < 18} {incr unit} {
        set current [dict get $values unit$unit]
        if {!($current > 0)} {
            error "DAC unit $unit gives no current: $current"
        }
        lappend units $current
    }
    set gm_id [expr {([dict get $values total_low] - [dict get $values total_high]) / 0.01 \
        / [dict get $values total_mid]}]
    if {!($gm_id > 0)} {
        error "the DAC current does not fall as vbp rises: gm/Id $gm_id"
    }
    dict create cpu_s $cpu units $units gm_id $gm_id
}

# The feedback path of one DAC unit: the clock's rising edge through sampler A, the chop's word
# select and the array's steering pair, with vbp and both outputs held. Tap 0 is high from the start,
# so the first edge after reset raises bit 0 of the word and the second lowers it again; unit 0 then
# moves from outp to outn and back. The delay runs from the clock's half-supply crossing to the
# half-way point of the unit's current at outn.
proc characterise::dac_delay {folder header netlist vbp vtop} {
    variable period_s
    set body "vdd vdd 0 {vdd}\n"
    # the loop bench's clock: 0.5 ns edges through 50 ohm, first edge at 20 ns
    append body "vclock clock_source 0 pulse(0 {vdd} 19.75n 0.5n 0.5n [expr {$period_s / 2 - 0.5e-9}] $period_s)\n"
    append body "rclock clock_source clk 50\n"
    append body "xwclk clk 0 cparasitic c=30f\n"
    append body "venable enable_source 0 pwl(0 0 5n 0 6n {vdd})\n"
    append body "renable enable_source en 1k\n"
    append body "vtap tap 0 {vdd}\n"
    set taps [concat tap [lrepeat 8 0]]
    set dp {}
    set low [lrepeat 9 0]
    foreach half {a b} {
        foreach suffix {"" _b} {
            set word($half$suffix) {}
            for {set bit 0} {$bit < 9} {incr bit} {
                lappend word($half$suffix) ${half}${suffix}$bit
            }
        }
    }
    for {set bit 0} {$bit < 9} {incr bit} {
        lappend dp dp$bit
    }
    append body "xsampler clk en [join $taps] [join $dp] vdd 0 sampler\n"
    # the other sampler's clock buffer as the rest of the clock's load
    append body "xclock_load clock_load clk vdd 0 sg13g2_buf_4\n"
    append body "xchop clk en [join $dp] [join $low] [join $word(a)] [join $word(a_b)] [join $word(b)] [join $word(b_b)] swap swap_b vdd 0 chop\n"
    # decimator input load, as in the loop bench
    foreach name [concat $word(a) $word(b)] {
        append body "cload_$name $name 0 2.9f\n"
    }
    append body "vbias vbp 0 $vbp\n"
    append body "voutp outp 0 $vtop\n"
    append body "voutn outn 0 $vtop\n"
    append body "xdac outp outn [join $word(a)] [join $word(b)] [join $word(a_b)] [join $word(b_b)] swap swap_b vbp vdd dac\n"
    append body ".options reltol=1e-4\n"
    append body ".save v(vdd) v(clk) i(voutn)\n"
    append body ".tran 0.05n 120n 0 0.1n\n"
    append body ".control\nrun\n"
    append body "let vmid = v(vdd)\[0\] / 2\n"
    append body "meas tran clock_first when v(clk)=\$&vmid rise=1\n"
    append body "meas tran clock_second when v(clk)=\$&vmid rise=2\n"
    # levels before the first edge, between the edges and after the second
    append body "meas tran current_before avg i(voutn) from=12n to=19n\n"
    append body "meas tran current_on avg i(voutn) from=65n to=80n\n"
    append body "meas tran current_after avg i(voutn) from=110n to=120n\n"
    append body "let current_rise = (current_before + current_on) / 2\n"
    append body "let current_fall = (current_on + current_after) / 2\n"
    # the last crossing of each window, after any injection spikes of the gates' edges
    append body "meas tran unit_rise when i(voutn)=\$&current_rise rise=last from=19n to=65n\n"
    append body "meas tran unit_fall when i(voutn)=\$&current_fall fall=last from=81n to=110n\n"
    foreach name {clock_first clock_second current_before current_on current_after unit_rise unit_fall} {
        append body "echo \"$name = \$&$name\"\n"
    }
    append body "quit\n.endc"
    lassign [run_deck $folder "dac delay from the clock through sampler, word select and steering pair" \
        $header $netlist $body {sg13g2_dfrbpq_1 sg13g2_xor2_1 sg13g2_buf_4}] log cpu
    set result [dac_delay_read $log]
    dict set result cpu_s $cpu
    return $result
}

# the delays of a dac_delay log in periods, each edge's and their mean, which the model takes
proc characterise::dac_delay_read {log} {
    variable period_s
    set values [figures $log {clock_first clock_second current_before current_on current_after unit_rise unit_fall}]
    dict with values {}
    set step [expr {$current_on - $current_before}]
    if {!($step > 0)} {
        error "the unit's select moved no current to outn: $current_before A before the edge, $current_on A after"
    }
    if {abs($current_after - $current_before) > 0.1 * $step} {
        error "the unit's current did not return after the second edge: $current_after A against $current_before A"
    }
    set rise [expr {($unit_rise - $clock_first) / $period_s}]
    set fall [expr {($unit_fall - $clock_second) / $period_s}]
    foreach {edge delay} [list rising $rise falling $fall] {
        if {!($delay > 0 && $delay < 0.5)} {
            error "the unit's current follows the $edge clock edge by $delay periods, outside 0 to 0.5"
        }
    }
    dict create rise_periods $rise fall_periods $fall periods [expr {($rise + $fall) / 2.0}] \
        unit_a $step
}

# .noise of Rin and the DAC at the balanced code, with both tops held at the rings' voltage and
# vbp from a quiet source; a noise current at a top reaches the ring as an input voltage would,
# through Rin and the source, so the input-referred figure needs no ring
proc characterise::thermal {folder header netlist vbp vtop} {
    variable band
    variable sweep_start
    variable source_ohm
    set body "vdd vdd 0 {vdd}\n"
    append body "vcm cm 0 0.6\n"
    append body "vbias vbp 0 $vbp\n"
    append body "vdiff diff 0 dc 0 ac 1\n"
    append body "einp inp_s cm diff 0 0.5\n"
    append body "einn inn_s cm diff 0 -0.5\n"
    append body "rsrcp inp_s vinp $source_ohm\n"
    append body "rsrcn inn_s vinn $source_ohm\n"
    append body "xrin vinp vinn topp topn 0 rin\n"
    set sel {}
    set sel_b {}
    foreach half {a b} {
        for {set bit 0} {$bit < 9} {incr bit} {
            lappend sel ${half}$bit
            lappend sel_b ${half}_b$bit
            set one [expr {$bit < 4}]
            append body "vs${half}$bit ${half}$bit 0 [expr {$one ? "{vdd}" : 0}]\n"
            append body "vs${half}_b$bit ${half}_b$bit 0 [expr {$one ? 0 : "{vdd}"}]\n"
        }
    }
    append body "vswap swap 0 0\n"
    append body "vswap_b swap_b 0 {vdd}\n"
    append body "xdac topp topn [join $sel] [join $sel_b] swap swap_b vbp vdd dac\n"
    append body "vsensep topp ringp 0\n"
    append body "vsensen topn ringn 0\n"
    append body "vringp ringp 0 $vtop\n"
    append body "vringn ringn 0 $vtop\n"
    append body "hsensep sensep 0 vsensep 1\n"
    append body "hsensen sensen 0 vsensen 1\n"
    append body ".control\n"
    append body "noise v(sensep, sensen) vdiff dec 10 $sweep_start [expr {1.001 * $band}] 1\n"
    append body "print all\n"
    append body "quit\n.endc"
    lassign [run_deck $folder "rin and dac noise at the balanced code" $header $netlist $body] log cpu
    set groups [noise_groups $log inoise_total {n.xrin.* rin n.xdac.* dac}]
    foreach group {rin dac} {
        if {!([dict get $groups $group] > 0)} {
            error "$folder: no noise from $group"
        }
    }
    dict create cpu_s $cpu rin_vrms [expr {sqrt([dict get $groups rin])}] \
        dac_vrms [expr {sqrt([dict get $groups dac])}] \
        rin_flicker_vrms [expr {sqrt([dict get $groups rin_flicker])}] \
        dac_flicker_vrms [expr {sqrt([dict get $groups dac_flicker])}]
}

# integrated noise of each source, grouped by instance pattern, in V^2; a device's own total is
# the prefix of its sources, and flicker is kept apart as in the noise bench
proc characterise::noise_groups {log kind patterns} {
    set groups {}
    foreach {pattern group} $patterns {
        dict set groups $group 0.0
        dict set groups ${group}_flicker 0.0
    }
    set contributions {}
    foreach line [split $log \n] {
        if {[regexp "^${kind}_(.+?)\\s+=\\s+(\\S+)\$" $line -> name value]} {
            if {![string is double -strict $value]} {
                error "noise contribution $name is not a number: '$value'"
            }
            dict lappend contributions $name $value
        }
    }
    if {[dict size $contributions] == 0} {
        error ".noise printed no contributions"
    }
    set names [dict keys $contributions]
    dict for {name values} $contributions {
        set group [noise_group $name $names $patterns]
        if {$group eq ""} {
            continue
        }
        foreach value $values {
            dict set groups $group [expr {[dict get $groups $group] + $value * $value}]
        }
    }
    return $groups
}

# Abidi's characteristic voltage of one device, 2 (ID/gm) / gamma: in weak inversion ID/gm is
# n kT/q and gamma n/2, so it tends to 4kT/q; in square law it is the overdrive over gamma
proc characterise::device_vchar {id_over_gm gamma} {
    if {!($id_over_gm > 0) || !($gamma > 0)} {
        error "ID/gm $id_over_gm and gamma $gamma must be positive"
    }
    expr {2.0 * $id_over_gm / $gamma}
}

# gamma from the white drain current noise, S = 4 k T gamma gm
proc characterise::device_gamma {white gm kelvin} {
    variable boltzmann
    if {!($white > 0) || !($gm > 0) || !($kelvin > 0)} {
        error "white noise $white, gm $gm and temperature $kelvin must be positive"
    }
    expr {$white / (4.0 * $boltzmann * $kelvin * $gm)}
}

# the NMOS times the falling edges and the PMOS the rising ones, and a period has one of each, so
# with both their jitter powers, each as 1/Vchar, are averaged
proc characterise::ring_vchar {nmos pmos} {
    if {!($nmos > 0) || !($pmos > 0)} {
        error "device Vchar $nmos and $pmos must be positive"
    }
    expr {2.0 / (1.0 / $nmos + 1.0 / $pmos)}
}

# White drain current noise density of each instance, in A^2/Hz, from .noise printed as integrated
# onoise_total lines over band Hz. The output is the sum of the sensed drain currents through
# 1-ohm transresistances.
proc characterise::white_densities {text instances band} {
    set totals {}
    foreach line [split $text \n] {
        if {[regexp {^onoise_total_n\.(\S+?)\s+=\s+(\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "noise contribution $name is not a finite number: '$value'"
            }
            lappend totals $name $value
        }
    }
    set result {}
    foreach instance $instances {
        # the device's own total is the shortest of its names and reads wrong for the compiled
        # models, so the sources other than flicker are summed; gate-induced noise that reaches the
        # drain is kept, which errs towards more noise
        set names {}
        foreach {name value} $totals {
            if {[string first "[string tolower $instance]." $name] == 0} {
                lappend names $name $value
            }
        }
        if {[llength $names] < 4} {
            error ".noise printed no sources of $instance"
        }
        set total_name ""
        foreach {name value} $names {
            if {$total_name eq "" || [string length $name] < [string length $total_name]} {
                set total_name $name
            }
        }
        set white 0.0
        foreach {name value} $names {
            if {$name ne $total_name && ![string match *flicker* $name]} {
                set white [expr {$white + $value * $value}]
            }
        }
        set white [expr {$white / $band}]
        if {!($white > 0)} {
            error "$instance has no white drain noise"
        }
        dict set result $instance $white
    }
    return $result
}

# ID/gm, gamma and Vchar of a ring's NMOS and PMOS at half the swing. values holds, for device d (n
# or p), the drain current d_id at V/2 and d_id_step with the gate 5 mV further on, and whites the
# white drain noise density of each, in A^2/Hz.
proc characterise::ring_devices_figures {values whites kelvin {step 0.005}} {
    set result {}
    foreach device {n p} {
        foreach name [list ${device}_id ${device}_id_step] {
            if {![dict exists $values $name]} {
                error "no $name"
            }
        }
        set current [expr {abs([dict get $values ${device}_id])}]
        set gm [expr {(abs([dict get $values ${device}_id_step]) - $current) / $step}]
        if {!($gm > 0) || !($current > 0)} {
            error "the ring's [expr {$device eq "n" ? "NMOS" : "PMOS"}] gives ID $current and gm $gm at V/2"
        }
        set gamma [device_gamma [dict get $whites $device] $gm $kelvin]
        dict set result ${device}_id_over_gm [expr {$current / $gm}]
        dict set result ${device}_gamma $gamma
        dict set result ${device}_vchar [device_vchar [expr {$current / $gm}] $gamma]
    }
    # The ring formula's Vchar is the NMOS's, which times the falling edges. The PMOS at V/2 lies
    # in weak inversion; both, averaged as 1/Vchar, are printed beside it.
    dict set result vchar [dict get $result n_vchar]
    dict set result vchar_both [ring_vchar [dict get $result n_vchar] [dict get $result p_vchar]]
    return $result
}

# The ring's own inverter devices at half its swing: the NMOS with gate and drain at V/2, the PMOS
# with source and bulk at V and gate and drain at V/2. The ring's PMOS bulk sits on the top node a
# few tens of millivolts above its source, which is left out.
proc characterise::ring_devices {folder header netlist swings kelvin} {
    variable device_step
    set body ""
    set sensed {}
    foreach ring {p n} swing $swings {
        set half [expr {$swing / 2.0}]
        append body "vgn$ring gn$ring 0 dc $half ac 1\n"
        append body "vgns$ring gns$ring 0 dc [expr {$half + $device_step}]\n"
        append body "vdn$ring dn$ring 0 dc $half\n"
        append body "vsn$ring dn$ring sn$ring 0\n"
        append body "vsns$ring dn$ring sns$ring 0\n"
        append body "xn$ring sn$ring gn$ring 0 0 sg13_lv_nmos w=19.2u l=0.5u ng=6 m=1\n"
        append body "xns$ring sns$ring gns$ring 0 0 sg13_lv_nmos w=19.2u l=0.5u ng=6 m=1\n"
        append body "vsource$ring source$ring 0 dc $swing\n"
        append body "vgp$ring gp$ring 0 dc $half\n"
        append body "vgps$ring gps$ring 0 dc [expr {$half - $device_step}]\n"
        append body "vdp$ring dp$ring 0 dc $half\n"
        append body "vsp$ring sp$ring dp$ring 0\n"
        append body "vsps$ring sps$ring dp$ring 0\n"
        append body "xp$ring sp$ring gp$ring source$ring source$ring sg13_lv_pmos w=38.4u l=0.5u ng=12 m=1\n"
        append body "xps$ring sps$ring gps$ring source$ring source$ring sg13_lv_pmos w=38.4u l=0.5u ng=12 m=1\n"
        lappend sensed vsn$ring vsp$ring
    }
    set previous 0
    set index 0
    foreach source $sensed {
        append body "hsum$index sum$index $previous $source 1\n"
        set previous sum$index
        incr index
    }
    append body ".control\nop\n"
    foreach ring {p n} {
        foreach {name source} [list n_id vsn$ring n_id_step vsns$ring p_id vsp$ring p_id_step vsps$ring] {
            append body "let ${ring}_$name = i($source)\n"
            append body "echo \"${ring}_$name = \$&${ring}_$name\"\n"
        }
    }
    append body "noise v($previous) vgnp lin 2 9.9meg 10.1meg 1\n"
    append body "print all\n"
    append body "quit\n.endc"
    lassign [run_deck $folder "ring devices at half the swing" $header $netlist $body] log cpu
    set names {}
    foreach ring {p n} {
        foreach name {n_id n_id_step p_id p_id_step} {
            lappend names ${ring}_$name
        }
    }
    set values [figures $log $names]
    set whites [white_densities $log {xnp xpp xnn xpn} 0.2e6]
    set result [dict create cpu_s $cpu]
    foreach ring {p n} {
        set own {}
        foreach name {n_id n_id_step p_id p_id_step} {
            dict set own $name [dict get $values ${ring}_$name]
        }
        dict set result $ring [ring_devices_figures $own \
            [dict create n [dict get $whites xn$ring] p [dict get $whites xp$ring]] $kelvin $device_step]
    }
    return $result
}

# the group of one noise source, or "" for a device's own total and for a source outside the
# patterns
proc characterise::noise_group {name names patterns} {
    if {[lsearch -glob $names "${name}_*"] >= 0} {
        return ""
    }
    foreach {pattern group} $patterns {
        if {[string match $pattern $name]} {
            if {[string match *flicker* $name] || [string match *1/f* $name]} {
                return ${group}_flicker
            }
            return $group
        }
    }
    return ""
}

# control lines that write every density of the last .noise to a file in the run's folder
proc characterise::write_spectra {file} {
    return "setplot noise1\nset wr_singlescale\nset wr_vecnames\nwrdata $file all\n"
}

# Densities of each group at each frequency, in V^2/Hz, from the file that write_spectra wrote:
# a list of frequencies and, for each group and its flicker part, a list of densities.
proc characterise::noise_spectra {path patterns} {
    if {![file exists $path]} {
        error "no noise spectra in $path"
    }
    set lines [split [string trim [read_text $path]] \n]
    # a name may hold spaces (the kit resistor's "nr1_body 1/f noise"), so a word that starts no
    # vector name belongs to the name before it
    set header {}
    foreach word [regexp -all -inline {\S+} [lindex $lines 0]] {
        if {[regexp {^(frequency$|onoise_|inoise_)} $word] || [llength $header] == 0} {
            lappend header $word
        } else {
            lset header end "[lindex $header end] $word"
        }
    }
    set names {}
    foreach name $header {
        if {[regsub {^onoise_} $name {} source]} {
            lappend names $source
        }
    }
    set columns {}
    set index 0
    foreach name $header {
        if {[regsub {^onoise_} $name {} source] && $source ne "spectrum"} {
            set group [noise_group $source $names $patterns]
            if {$group ne ""} {
                dict lappend columns $group $index
            }
        }
        incr index
    }
    if {[lindex $header 0] ne "frequency" || [dict size $columns] == 0} {
        error "$path holds no noise sources of [join [dict values $patterns] {, }]"
    }
    set result [dict create frequency {}]
    foreach {pattern group} $patterns {
        dict set result $group {}
        dict set result ${group}_flicker {}
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: a row of [llength $fields] fields under [llength $header] names"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path: '$field' is not a number"
            }
        }
        dict lappend result frequency [lindex $fields 0]
        foreach group [dict keys $result] {
            if {$group eq "frequency"} {
                continue
            }
            set sum 0.0
            if {[dict exists $columns $group]} {
                foreach index [dict get $columns $group] {
                    set sum [expr {$sum + [lindex $fields $index] ** 2}]
                }
            }
            dict lappend result $group $sum
        }
    }
    if {[llength [dict get $result frequency]] < 2} {
        error "$path holds fewer than two frequencies"
    }
    return $result
}

# K and alpha of a flicker density K / f^alpha, by a straight line through log density against
# log frequency over the frequencies where it is at least the thermal density there. Also the
# thermal density at the lowest frequency, the fitted span and the largest residual in dB.
proc characterise::flicker_fit {frequencies flicker thermal} {
    set xs {}
    set ys {}
    foreach frequency $frequencies density $flicker floor $thermal {
        if {!($frequency > 0) || !($density >= 0) || !($floor >= 0)} {
            error "flicker fit: a frequency or density that is not positive at $frequency Hz"
        }
        if {$density > 0 && $density >= $floor} {
            lappend xs [expr {log10($frequency)}]
            lappend ys [expr {log10($density)}]
        }
    }
    if {[llength $xs] < 2 || [lindex $xs end] - [lindex $xs 0] < 1.0} {
        error "flicker fit: the 1/f part dominates over less than a decade"
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set alpha [expr {-$sxy / $sxx}]
    set intercept [expr {$mean_y + $alpha * $mean_x}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, 10.0 * abs($y - ($intercept - $alpha * $x)))}]
    }
    if {!($alpha > 0.0 && $alpha < 2.0)} {
        error "flicker fit: a slope of $alpha lies outside 0 to 2"
    }
    dict create k [expr {10.0 ** $intercept}] alpha $alpha thermal [lindex $thermal 0] \
        from_hz [expr {10.0 ** [lindex $xs 0]}] to_hz [expr {10.0 ** [lindex $xs end]}] residual_db $worst
}

# .noise of one DAC unit's drain current at its operating point: unit 0 of the array alone is
# steered to outn, held with outp at the rings' top voltage, with vbp from a quiet source. The
# density at outn is the unit's own with its switch and the line switch in series.
proc characterise::unit_noise {folder header netlist vbp vtop} {
    variable band
    variable sweep_start
    set body "vdd vdd 0 {vdd}\n"
    append body "vbias vbp 0 dc $vbp ac 1\n"
    set sel {}
    set sel_b {}
    for {set unit 0} {$unit < 18} {incr unit} {
        lappend sel sel$unit
        lappend sel_b sel_b$unit
        # half A reaches outn through a_one and half B outp through b_one while swap is low
        set one [expr {$unit == 0 || $unit >= 9}]
        append body "vsel$unit sel$unit 0 [expr {$one ? "{vdd}" : 0}]\n"
        append body "vsel_b$unit sel_b$unit 0 [expr {$one ? 0 : "{vdd}"}]\n"
    }
    append body "vswap swap 0 0\n"
    append body "vswap_b swap_b 0 {vdd}\n"
    append body "xdac outp outn [join $sel] [join $sel_b] swap swap_b vbp vdd dac\n"
    append body "voutp outp 0 $vtop\n"
    append body "vsense outn sink 0\n"
    append body "vsink sink 0 $vtop\n"
    append body "hsense sense 0 vsense 1\n"
    append body ".control\n"
    append body "op\n"
    append body "let unit = i(vsense)\n"
    append body "echo \"unit_a = \$&unit\"\n"
    append body "noise v(sense) vbias dec 10 $sweep_start [expr {1.001 * $band}] 1\n"
    append body [write_spectra spectra.txt]
    append body "quit\n.endc"
    file delete [file join $folder spectra.txt]
    lassign [run_deck $folder "one dac unit's drain current noise" $header $netlist $body] log cpu
    set values [figures $log {unit_a}]
    if {!([dict get $values unit_a] > 0)} {
        error "$folder: DAC unit 0 gives no current: [dict get $values unit_a]"
    }
    set spectra [noise_spectra [file join $folder spectra.txt] {n.xdac.* dac}]
    set fit [flicker_fit [dict get $spectra frequency] [dict get $spectra dac_flicker] [dict get $spectra dac]]
    dict create cpu_s $cpu current [dict get $values unit_a] flicker $fit
}

# white FM of a ring, one-sided Hz^2/Hz, from the ring formula with its devices' Vchar
proc characterise::diffusion {frequency current vtop swing vchar kelvin} {
    variable boltzmann
    variable eta
    set excess [expr {8.0 / (3.0 * $eta) * $swing / $vchar}]
    set power [expr {$vtop * $current}]
    expr {2.0 * $excess * $boltzmann * $kelvin / $power * $frequency * $frequency}
}

# every block at one corner and sample; header and netlist are signoff's, folder is any work folder
proc characterise::all {folder header netlist temperature {vtop_guess 0.53}} {
    variable source_ohm
    variable band
    set kelvin [expr {$temperature + 273.15}]
    set bias [bias [file join $folder bias] $header $netlist $vtop_guess]
    set cco [cco [file join $folder cco] $header $netlist [dict get $bias vbp]]
    set vtop [expr {([dict get $cco p centre_vtop] + [dict get $cco n centre_vtop]) / 2.0}]
    set devices [ring_devices [file join $folder devices] $header $netlist \
        [list [dict get $cco p swing] [dict get $cco n swing]] $kelvin]
    set sro [sro [file join $folder sro] $header $netlist [dict get $bias vbn] [dict get $bias vbc]]
    set dac [dac [file join $folder dac] $header $netlist [dict get $bias vbp] $vtop]
    set thermal [thermal [file join $folder thermal] $header $netlist [dict get $bias vbp] $vtop]
    set unit_run [unit_noise [file join $folder unit] $header $netlist [dict get $bias vbp] $vtop]
    set delay [dac_delay [file join $folder dac_delay] $header $netlist [dict get $bias vbp] $vtop]
    set result [dict create bias $bias cco $cco devices $devices sro $sro dac $dac thermal $thermal \
        unit $unit_run dac_delay $delay]

    set parameters [dict create period_s 62.5e-9 common_v 0.6 band_hz $band rsource_ohm $source_ohm \
        cco_gain 1 sro_gain 1]
    foreach ring {p n} {
        set block [dict get $cco $ring]
        set i0 [dict get $block centre_current]
        lassign [polynomial [dict get $block current] [dict get $block frequency] $i0 3] fit ferror
        lassign $fit f0 f1 f2 f3
        lassign [polynomial [dict get $block current] [dict get $block vtop] $i0 3] fit verror
        lassign $fit v0 v1 v2 v3
        dict set parameters cco_${ring}_i0_a $i0
        dict set parameters cco_${ring}_f0_hz $f0
        dict set parameters cco_${ring}_f1_hz_per_a $f1
        dict set parameters cco_${ring}_f2_hz_per_a2 $f2
        dict set parameters cco_${ring}_f3_hz_per_a3 $f3
        dict set parameters cco_${ring}_v0_v $v0
        dict set parameters cco_${ring}_v1_v_per_a $v1
        dict set parameters cco_${ring}_v2_v_per_a2 $v2
        dict set parameters cco_${ring}_v3_v_per_a3 $v3
        dict set parameters cco_${ring}_fm_noise_hz2_per_hz [diffusion [dict get $block centre_frequency] \
            $i0 [dict get $block centre_vtop] [dict get $block swing] [dict get $devices $ring vchar] $kelvin]
        dict set parameters rin_${ring}_ohm [dict get $block rin]
        dict set result fit $ring [dict create frequency_error_hz $ferror vtop_error_v $verror]
    }
    foreach ring {a b} {
        dict set parameters sro_${ring}_fl_hz [dict get $sro $ring fl]
        dict set parameters sro_${ring}_fh_hz [dict get $sro $ring fh]
        set index 0
        foreach crossing [dict get $sro $ring crossings] {
            dict set parameters sro_${ring}_crossing$index $crossing
            incr index
        }
    }
    set index 0
    foreach unit [dict get $dac units] {
        dict set parameters dac_unit${index}_a $unit
        incr index
    }
    dict set parameters input_noise_vrms [expr {hypot([dict get $thermal rin_vrms], [dict get $thermal dac_vrms])}]
    # vbp noise moves every unit by its gm/Id, a relative error of the whole DAC; the thermal part
    # here, and the flicker part as K / f^alpha of vbp, which the model scales by gm/Id
    dict set parameters gain_noise_rms [expr {[dict get $dac gm_id] * [dict get $bias vbp_noise_vrms]}]
    dict set parameters dac_gm_id_per_v [dict get $dac gm_id]
    dict set parameters vbp_flicker_1hz_v2_per_hz [dict get $bias vbp_flicker k]
    dict set parameters vbp_flicker_alpha [dict get $bias vbp_flicker alpha]

    # Each unit's own drain-current flicker as K / f^alpha. The fit leaves out the unit's thermal
    # noise (in input_noise_vrms), any bend of the density outside the span where the flicker
    # dominates, its change with the unit's code and top voltage, and the unit-to-unit spread of
    # K, since unit 0 stands for all 18.
    dict set parameters unit_flicker_1hz_a2_per_hz [dict get $unit_run flicker k]
    dict set parameters unit_flicker_alpha [dict get $unit_run flicker alpha]
    # the .noise sweeps start near 1 Hz, as the noise bench's figures do
    dict set parameters flicker_low_hz 1.0
    dict set parameters delay_periods [dict get $delay periods]
    dict set result parameters $parameters
    return $result
}

proc characterise::write_parameters {path parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines "$name $value"
    }
    write_text $path [join $lines \n]\n
}
