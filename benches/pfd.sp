phase-frequency detector pfd, up and dn widths against phase, reset pulse and disabled hold

* about 19 MHz; the pulses set the phase, and each reaches the pfd through the cco's output stage
.param period=52n edge=0.5n
.param width={period/2 - edge}

* en rises at 150 ns and falls at 450 ns; the leading input's first edge after it comes 1 ns later
.param ten=150n tlead={ten + 1n - 2*period}

vsup vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
ven enable_source 0 pulse(0 {vdd} {ten} {edge} {edge} {300n} {1u})
xenable en enable_source vdd_drive 0 sg13g2_buf_1

* the cco's output stage: its latched level shifter and output inverter, with their wire loads, as
* drawn on the cco's a5 and b5 taps
.subckt output_stage tap tap_b out vdd
xpull x tap 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xpull_b xb tap_b 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xlatch x xb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1
xlatch_b xb x vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1
xoutn out x 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xoutp out x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xwx x 0 cparasitic c=2f
xwxb xb 0 cparasitic c=2f
xwout out 0 cparasitic c=2f
.ends

* A ring cannot be given an exact phase, so each tap pair comes from kit inverters fed by
* complementary pulses. These taps swing to vdd with the inverter's edges, wider and faster than a
* ring's, which reach only its top voltage.
.subckt driver out vdd_drive delay=0
vrise rise_source 0 pulse(0 {vdd} {delay} {edge} {edge} {width} {period})
vfall fall_source 0 pulse({vdd} 0 {delay} {edge} {edge} {width} {period})
xtap tap fall_source vdd_drive 0 sg13g2_inv_1
xtap_b tap_b rise_source vdd_drive 0 sg13g2_inv_1
xstage tap tap_b out vdd_drive output_stage
xwout out 0 cparasitic c=5f
.ends

* one detector a phase, b lagging a by the phase
.subckt cell en vdd vdd_drive phase=0
xa a vdd_drive driver delay={tlead + max(-phase, 0)}
xb b vdd_drive driver delay={tlead + max(phase, 0)}
xdut a b up dn en vdd 0 pfd
xloadup up vdd load
xloaddn dn vdd load
.ends

* sro ctl input, its inverter and nine leg switches, plus the wire
.subckt load ctl vdd
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xinvn ctlb ctl 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xleg 0 ctl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=9
cwire ctl 0 15f
.ends

* near a full cycle, wide, small and near zero, each sign
x0 en vdd vdd_drive cell phase=-49.4n
x1 en vdd vdd_drive cell phase=-13n
x2 en vdd vdd_drive cell phase=-2n
x3 en vdd vdd_drive cell phase=-0.2n
x4 en vdd vdd_drive cell phase=-0.05n
x5 en vdd vdd_drive cell phase=0
x6 en vdd vdd_drive cell phase=0.05n
x7 en vdd vdd_drive cell phase=0.2n
x8 en vdd vdd_drive cell phase=2n
x9 en vdd vdd_drive cell phase=13n
x10 en vdd vdd_drive cell phase=49.4n

.options method=gear reltol=1e-4
.save v(vdd) v(en) v(x0.up) v(x0.dn) v(x1.up) v(x1.dn) v(x2.up) v(x2.dn) v(x3.up) v(x3.dn)
+ v(x4.up) v(x4.dn) v(x5.up) v(x5.dn) v(x6.up) v(x6.dn) v(x7.up) v(x7.dn) v(x8.up) v(x8.dn)
+ v(x9.up) v(x9.dn) v(x10.up) v(x10.dn) i(vsup)
.tran 0.1n 500n 0 0.25n

.control
set num_threads=1
run
rusage trantime

let vmid = 0.5*v(vdd)[0]

* widths on the fourth cycle after en rises, searched from 0.5 ns before its leading edge, so that
* near a full cycle the previous reset has ended
let tcycle = 150e-9 + 1e-9 + 4*52e-9 - 0.5e-9
let worst = 0
let i = 0
echo "phase_ns up_ns dn_ns error_ps"
foreach value -49.4 -13 -2 -0.2 -0.05 0 0.05 0.2 2 13 49.4
  let phase = $value
  set cell = x$&i
  unlet wup wdn
  meas tran wup trig v({$cell}.up) val=$&vmid rise=1 td=$&tcycle targ v({$cell}.up) val=$&vmid fall=1 td=$&tcycle > /dev/null
  meas tran wdn trig v({$cell}.dn) val=$&vmid rise=1 td=$&tcycle targ v({$cell}.dn) val=$&vmid fall=1 td=$&tcycle > /dev/null
  let up_ns = 1e9*wup
  let dn_ns = 1e9*wdn
  let error = 1e3*(up_ns - dn_ns - phase)
  echo "$&phase $&up_ns $&dn_ns $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
  if phase = 0
    let reset_ns = 0.5*(up_ns + dn_ns)
    let tend = tcycle + 5e-9
    meas tran peakup max v({$cell}.up) from=$&tcycle to=$&tend > /dev/null
    meas tran peakdn max v({$cell}.dn) from=$&tcycle to=$&tend > /dev/null
    let peak = min(peakup, peakdn)/vmid/2
  end
  let i = i + 1
end

* outputs while en is low, inputs toggling, and after en falls again
let held = 0
let released = 0
let i = 0
while i < 11
  set cell = x$&i
  unlet hu hd ru rd
  meas tran hu max v({$cell}.up) from=5n to=149n > /dev/null
  meas tran hd max v({$cell}.dn) from=5n to=149n > /dev/null
  meas tran ru max v({$cell}.up) from=455n to=500n > /dev/null
  meas tran rd max v({$cell}.dn) from=455n to=500n > /dev/null
  foreach level hu hd
    if $level > held
      let held = $level
    end
  end
  foreach level ru rd
    if $level > released
      let released = $level
    end
  end
  let i = i + 1
end

meas tran isup avg i(vsup) from=200n to=400n > /dev/null
let idd = -1e6*isup/11

echo "reset_ns = $&reset_ns"
echo "reset_peak_of_vdd = $&peak"
echo "transfer_error_ps = $&worst"
echo "hold_max_v = $&held"
echo "disable_max_v = $&released"
echo "idd_ua = $&idd"
.endc
.end
