bias start-up, dac unit current and replica loop gain

* supplies, enable and reference
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
* enable: the step for the transient, and a dc part that is raised for the loop-gain run
ven en0 0 pwl(0 0 100n 0 101n {vdd})
venac en en0 dc 0
iref vdd ref 5u

xdut ref en vbp vbn vbc vddb 0 bias

* the 18 dac units of a modulator, one of them measured
xsense1 s1 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xsense2 w1 0 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsense3 d1 0 w1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vsense d1 top 0
xsink top top 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xunit0 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit1 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit2 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit3 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit4 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit5 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit6 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit7 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit8 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit9 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit10 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit11 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit12 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit13 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit14 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit15 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xunit16 load vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xload load load 0 0 sg13_lv_nmos w=17u l=1u ng=1 m=1

.options reltol=1e-3

* Loop gain of the replica loop (Blackman): a unit ac current into vbp, the loop's only node outside
* the block, gives the closed-loop impedance Zcl; a second run with the amplifier's inputs (rep and
* vr) held gives the dead impedance Zd; T = Zd / Zcl - 1. Zero during the transient.
iinj 0 vbp dc 0 ac 1

* The operating point of each .ac is the end of its own settling transient, run with every source
* at its time-zero value, so a plain 1 F on the inputs would hold them at 0 V through that settling
* and linearise another state. Instead each input is tracked until 10 to 17 ns before the end of the
* settling and then held by 10 S against its own sampled value, switched in only for the second run
* (vkill), which leaves the amplifier and the mirrors at the same state. A pwl source would keep its
* time-zero value there, so the hold comes from an RC of 1 us charging from a dc source: 1 - exp(-t /
* 1 us) passes 0.9245 at 2.583 us and 0.925 at 2.590 us, against the settling's 2.6 us.
vkill kill 0 dc 0
vtimer timer_source 0 dc 1
rtimer timer_source timer 1k
ctimer timer 0 1n
bhold hold 0 v = min(1, max(0, (v(timer) - 0.9245) * 2000))
bsamplerep 0 samplerep i = (v(xdut.rep) - v(samplerep)) * 1e-3 * (1 - v(hold))
csamplerep samplerep 0 1p
bsamplevr 0 samplevr i = (v(xdut.vr) - v(samplevr)) * 1e-3 * (1 - v(hold))
csamplevr samplevr 0 1p
bkillrep xdut.rep 0 i = v(kill) * v(hold) * 10 * (v(xdut.rep) - v(samplerep))
bkillvr xdut.vr 0 i = v(kill) * v(hold) * 10 * (v(xdut.vr) - v(samplevr))

.tran 0.1n 2.6u 0 0.25n
.save i(vsense) i(vbias) v(top) v(xdut.rep) v(xdut.vr) v(vbp) v(vdd)

.control
set num_threads=1
run

* a failed measure keeps an old value or makes none, so each one starts from a mark and is checked
let mark = -1e30
let failed = 0
let idac = mark
meas tran idac avg i(vsense) from=2.1u to=2.6u
let failed = failed + (idac eq mark)
let isupply = mark
meas tran isupply avg i(vbias) from=2.1u to=2.6u
let failed = failed + (isupply eq mark)
let vrep = mark
meas tran vrep avg v(xdut.rep) from=2.1u to=2.6u
let failed = failed + (vrep eq mark)
let vtop = mark
meas tran vtop avg v(top) from=2.1u to=2.6u
let failed = failed + (vtop eq mark)
let tsettle = mark
if idac ne mark
  let error = abs(i(vsense) / idac - 1)
  meas tran tsettle when error=0.01 cross=last from=0 to=2.6u
end
let failed = failed + (tsettle eq mark)
let vsupply = v(vdd)[0]
let idac_ua = idac * 1e6
let settle_us = (tsettle - 100e-9) * 1e6
let supply_ua = -isupply * 1e6
set tranplot = "$curplot"

* The ac runs linearise the loop at the end of the same 2.6 us settling with en high (optran), not
* at a dc operating point: the replica ring has only its balanced, non-oscillating dc solution,
* which moves rep by tens of mV, and at slow the dc solution is the latched state (vbp near 0,
* the amplifier's tail out of headroom). The operating point is a snapshot of the oscillating
* replica; the ring runs at about 20 MHz, ten times the loop's unity-gain frequency.
alter venac dc = $&vsupply
optran 0 0 0 0.25n 2.6u 0
ac dec 20 1k 1g
let zcl = v(vbp)
set closedplot = "$curplot"
alter vkill dc = 1
ac dec 20 1k 1g
let zdead = v(vbp)
let loop = zdead / {$closedplot}.zcl - 1
let mark = -1e30
let failed = 0
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* the loop must be negative feedback with gain at its low end (T real and positive there)
let lowgain_db = loop_db[0]
let lowphase_deg = loop_deg[0]
let ugf = mark
meas ac ugf when loop_db=0 fall=1
let failed = failed + (ugf eq mark)
let ugf_deg = mark
if ugf ne mark
  meas ac ugf_deg find loop_deg at=$&ugf
end
let failed = failed + (ugf_deg eq mark)
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + ugf_deg
set acfailed = "$&failed"
set lowgain_s = "$&lowgain_db"
set lowphase_s = "$&lowphase_deg"
set ugf_s = "$&ugf_mhz"
set pm_s = "$&pm_deg"

setplot $tranplot
let failed = failed + $acfailed
let lowgain_db = $lowgain_s
let lowphase_deg = $lowphase_s
let ugf_mhz = $ugf_s
let pm_deg = $pm_s
if failed > 0
  echo "bias bench: $&failed measure(s) failed, no figures printed"
else
  echo "idac_ua = $&idac_ua"
  echo "settle_us = $&settle_us"
  echo "supply_ua = $&supply_ua"
  echo "vrep_v = $&vrep"
  echo "vtop_v = $&vtop"
  echo "loop_lowgain_db = $&lowgain_db"
  echo "loop_lowphase_deg = $&lowphase_deg"
  if (lowgain_db gt 0) & (abs(lowphase_deg) lt 90)
    echo "ugf_mhz = $&ugf_mhz"
    echo "pm_deg = $&pm_deg"
  else
    echo "bias bench: the replica loop is not negative feedback with gain at 1 kHz, no margin printed"
  end
end
.endc
.end
