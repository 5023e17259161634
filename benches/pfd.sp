phase-frequency detector pfd, up and dn widths against phase, reset pulse and disabled hold

* The first run finds the ring's taps at the corner: the bias block and both rings at the balanced
* code, fed by the array as in the modulator. The second run drives every detector through the
* cco's output stage from taps shaped like the ring's own, with the fixture turned off.
.param fixture=1 period=52n tap_high=0.53 tap_rise=3.2n tap_fall=0.89n
.param edge=0.5n

* en rises at 150 ns and falls at 510 ns; the leading input reaches the detector 1 ns after it rises
.param ten=150n drive_delay=0 tlead={ten + 1n - drive_delay - 2*period}

vsup vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
ven enable_source 0 pulse(0 {(1 - fixture)*vdd} {ten} {edge} {edge} {360n} {1u})
xenable en enable_source vdd_drive 0 sg13g2_buf_1

* ring fixture, enabled only in the first run
vfixture fixture_source 0 pwl(0 0 10n 0 11n {fixture*vdd})
rfixture fixture_source fixture_en 1k
iref vdd_drive ref {fixture*5u}
xbias ref fixture_en vbp vbn vbc vdd_drive 0 bias
vcm cm 0 0.6
rsource_p cm vinp 100
rsource_n cm vinn 100
xrin vinp vinn topp topn 0 rin
xdac topp topn vdd_drive vdd_drive vdd_drive vdd_drive vdd_drive vdd_drive vdd_drive vdd_drive vdd_drive
+ vdd_drive vdd_drive vdd_drive vdd_drive vdd_drive vdd_drive vdd_drive vdd_drive vdd_drive
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd_drive vbp vdd_drive dac
xccop topp ccop fixture_en vdd_drive 0 cco
xccon topn ccon fixture_en vdd_drive 0 cco
xload ccop ccon loadup loaddn 0 vdd_drive 0 pfd
xwtopp topp 0 cparasitic c=30f
xwtopn topn 0 cparasitic c=30f
xwccop ccop 0 cparasitic c=5f
xwccon ccon 0 cparasitic c=5f
xwvbp vbp 0 cparasitic c=40f
xwvbn vbn 0 cparasitic c=20f
xwvbc vbc 0 cparasitic c=20f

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

* A ring cannot be given an exact phase, so each tap pair is a pair of sources with the ring's own
* swing, period and edges from the first run: the tap rises slowly through its starved PMOS while
* its complement falls fast, and the reverse half a period later.
.subckt driver out vdd_drive delay=0
vtap tap 0 pulse(0 {(1 - fixture)*tap_high} {delay} {tap_rise} {tap_fall} {period/2 - tap_rise/2 - tap_fall/2} {period})
vtap_b tap_b 0 pulse({(1 - fixture)*tap_high} 0 {delay + tap_rise/2 - tap_fall/2} {tap_fall} {tap_rise}
+ {period/2 - tap_fall/2 - tap_rise/2} {period})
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
x0 en vdd vdd_drive cell phase={2.6n - period}
x1 en vdd vdd_drive cell phase=-13n
x2 en vdd vdd_drive cell phase=-2n
x3 en vdd vdd_drive cell phase=-0.2n
x4 en vdd vdd_drive cell phase=-0.05n
x5 en vdd vdd_drive cell phase=0
x6 en vdd vdd_drive cell phase=0.05n
x7 en vdd vdd_drive cell phase=0.2n
x8 en vdd vdd_drive cell phase=2n
x9 en vdd vdd_drive cell phase=13n
x10 en vdd vdd_drive cell phase={period - 2.6n}

.save v(vdd) v(en) v(x0.up) v(x0.dn) v(x1.up) v(x1.dn) v(x2.up) v(x2.dn) v(x3.up) v(x3.dn)
+ v(x4.up) v(x4.dn) v(x5.up) v(x5.dn) v(x6.up) v(x6.dn) v(x7.up) v(x7.dn) v(x8.up) v(x8.dn)
+ v(x9.up) v(x9.dn) v(x10.up) v(x10.dn) v(x5.a) i(vsup) v(xccop.a5) v(ccop)

.control
set num_threads=1

* the ring's tap a5 and its output over three periods from 1.1 us, when the replica loop has brought
* Idac within 2% of its final value at slow; a linear ramp through the tap's 20% and 80% points
* stands for each edge
option reltol=1e-3
tran 0.1n 1.4u 0 0.25n
meas tran ring_first when v(ccop)=0.6 rise=1 td=1.1u
meas tran ring_last when v(ccop)=0.6 rise=4 td=1.1u
meas tran tap_max max v(xccop.a5) from=ring_first to=ring_last
meas tran tap_min min v(xccop.a5) from=ring_first to=ring_last
let low = tap_min + 0.2*(tap_max - tap_min)
let high = tap_min + 0.8*(tap_max - tap_min)
let middle = 0.5*(tap_max + tap_min)
meas tran rise_low when v(xccop.a5)=$&low rise=1 td=ring_first
meas tran rise_high when v(xccop.a5)=$&high rise=1 td=ring_first
meas tran fall_high when v(xccop.a5)=$&high fall=1 td=ring_first
meas tran fall_low when v(xccop.a5)=$&low fall=1 td=ring_first
meas tran tap_middle when v(xccop.a5)=$&middle rise=1 td=ring_first
meas tran out_middle when v(ccop)=0.6 rise=1 td=tap_middle
let ring_period = (ring_last - ring_first)/3
let ring_rise = (rise_high - rise_low)/0.6
let ring_fall = (fall_low - fall_high)/0.6
let stage_delay = out_middle - tap_middle
set period_value = "$&ring_period"
set high_value = "$&tap_max"
set rise_value = "$&ring_rise"
set fall_value = "$&ring_fall"
let ring_mhz = 1e-6/ring_period
echo "ring_mhz = $&ring_mhz"
echo "tap_high_v = $&tap_max"
echo "tap_low_v = $&tap_min"
let tap_rise_ns = 1e9*ring_rise
echo "tap_rise_ns = $&tap_rise_ns"
let tap_fall_ns = 1e9*ring_fall
echo "tap_fall_ns = $&tap_fall_ns"
let stage_delay_ns = 1e9*stage_delay
echo "stage_delay_ns = $&stage_delay_ns"

* the detectors, from those taps, with the fixture off
alterparam fixture=0
alterparam period=$period_value
alterparam tap_high=$high_value
alterparam tap_rise=$rise_value
alterparam tap_fall=$fall_value
reset
option reltol=1e-4
option method=gear

* the delay from a tap's edge to the detector's input sets the drive's lead, so that the leading
* input reaches the detector 1 ns after en
tran 0.1n 120n 0 0.25n
meas tran calibration when v(x5.a)=0.6 rise=1
let drive_delay = calibration - (150e-9 + 1e-9 - 2*$period_value)
set delay_value = "$&drive_delay"
let drive_delay_ns = 1e9*drive_delay
echo "drive_delay_ns = $&drive_delay_ns"
alterparam drive_delay=$delay_value
reset
* a 0.1 ns step ceiling: at 0.25 ns the widths near zero phase moved by up to 90 ps and a kit
* cell's Newton failure stopped the run at tt and fast
tran 0.02n 600n 0 0.1n
rusage trantime

let vmid = 0.5*v(vdd)[0]

* widths on the fourth cycle after en rises, searched from 0.5 ns before its leading edge reaches
* the detector, so that near a full cycle the previous reset has ended
meas tran tleading when v(x5.a)=$&vmid rise=1 td=140n
let tcycle = tleading + 4*$period_value - 0.5e-9
let leading_ns = 1e9*(tleading - 150e-9)
echo "leading_after_en_ns = $&leading_ns"
let worst = 0
let i = 0
echo "phase_ns up_ns dn_ns error_ps"
let full_ns = 1e9*$period_value - 2.6
let negative_full_ns = -full_ns
set negative_full = "$&negative_full_ns"
set positive_full = "$&full_ns"
foreach value $negative_full -13 -2 -0.2 -0.05 0 0.05 0.2 2 13 $positive_full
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
  meas tran ru max v({$cell}.up) from=515n to=600n > /dev/null
  meas tran rd max v({$cell}.dn) from=515n to=600n > /dev/null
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
