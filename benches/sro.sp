switched ring oscillator sro, frequencies, tap spacing, low level and start-up

vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* bias block share, iref diode and cascode gate generator
iref vdda vbn 5u
xmd vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
xmg1 gp vbn 0 0 sg13_lv_nmos w=0.4u l=2u
xmg2 gp gp vdda vdda sg13_lv_pmos w=1u l=2u
xmg3 vbc gp vdda vdda sg13_lv_pmos w=1u l=2u
xmg4 vbc vbc 0 0 sg13_lv_nmos w=0.3u l=4u

* enable and ctl from kit cells
ven enin 0 pulse(0 {vdd} 20n 100p 100p 1 2)
xbe en enin vdda 0 sg13g2_buf_1
vctl ctlin 0 pulse(0 {vdd} 4.3u 100p 100p 1 2)
xbc ctl ctlin vdda 0 sg13g2_buf_1

xdut ctl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vbn vbc en vdd 0 sro

* sampler load on every tap, clock held low to save time steps
xs0 q0 0 ph0 vdda vdda 0 sg13g2_dfrbpq_1
xs1 q1 0 ph1 vdda vdda 0 sg13g2_dfrbpq_1
xs2 q2 0 ph2 vdda vdda 0 sg13g2_dfrbpq_1
xs3 q3 0 ph3 vdda vdda 0 sg13g2_dfrbpq_1
xs4 q4 0 ph4 vdda vdda 0 sg13g2_dfrbpq_1
xs5 q5 0 ph5 vdda vdda 0 sg13g2_dfrbpq_1
xs6 q6 0 ph6 vdda vdda 0 sg13g2_dfrbpq_1
xs7 q7 0 ph7 vdda vdda 0 sg13g2_dfrbpq_1
xs8 q8 0 ph8 vdda vdda 0 sg13g2_dfrbpq_1

* D threshold of the flip-flop, master transparent with the clock held low
vdthr dthr 0 pwl(0 0 5.2u {vdd})
xthr qthr 0 dthr vdda vdda 0 sg13g2_dfrbpq_1

.options method=gear reltol=1e-4
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(en) v(ctl) v(dthr) v(xthr.db) v(vdd) i(vsup)
.tran 0.1n 5.2u 0 0.25n

.control
run

* threshold
meas tran vsupply find v(vdd) at=10n > /dev/null
let vmid = vsupply/2
meas tran vth find v(dthr) when v(xthr.db)=$&vmid fall=1 > /dev/null

* disabled current and start-up
* ph0 is released first, and the ring counts from its first crossing
meas tran ioff avg i(vsup) from=5n to=18n > /dev/null
meas tran ten when v(en)=$&vmid rise=1 > /dev/null
meas tran tfirst when v(ph0)=$&vth cross=1 td=$&ten > /dev/null
let idd_off = -1e6*ioff
let startup = 1e9*(tfirst - ten)

* crossings over one period at fL and at fH
* each tap switches after its predecessor, so the next crossing in ring order is searched from the last one
let freq = vector(2)
let spacing = 0
let highlow = -1
let band = 0
let dv = vector(18)
let tv = vector(18)
foreach tstart 0.3e-6 4.5e-6
  unlet t0
  meas tran t0 when v(ph0)=$&vth rise=1 td=$tstart > /dev/null
  let tprev = t0
  let i = 0
  foreach tap ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph0
    unlet tk
    meas tran tk when v($tap)=$&vth cross=1 td=$&tprev > /dev/null
    let dv[i] = tk - tprev
    let tv[i] = tk - t0
    let tprev = tk
    let i = i + 1
  end
  let period = tprev - t0
  let freq[band] = 1/period
  let deviation = 100*vecmax(abs(18*dv/period - 1))
  if deviation > spacing
    let spacing = deviation
  end
  set phases = ""
  let i = 0
  while i < 18
    let phase = tv[i]/period
    set phases = "$phases $&phase"
    let i = i + 1
  end
  if band = 0
    echo "tap phases at fL:$phases"
  else
    echo "tap phases at fH:$phases"
  end
  foreach tap ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
    unlet low
    meas tran low min v($tap) from=$&t0 to=$&tprev > /dev/null
    if low > highlow
      let highlow = low
    end
  end
  if band = 1
    unlet ihigh
    meas tran ihigh avg i(vsup) from=$&t0 to=$&tprev > /dev/null
  end
  let band = band + 1
end

let fl = 1e-6*freq[0]
let fh = 1e-6*freq[1]
let a2 = 18*(freq[1] - freq[0])/16e6
let idle = 18*freq[0]/16e6
let margin = vth - highlow
let idd = -1e6*ihigh
echo "fl_mhz = $&fl"
echo "fh_mhz = $&fh"
echo "a2 = $&a2"
echo "idle_count = $&idle"
echo "low_margin_v = $&margin"
echo "tap_spacing_pct = $&spacing"
echo "idd_ua = $&idd"
echo "vth_d_v = $&vth"
echo "idd_off_ua = $&idd_off"
echo "startup_ns = $&startup"
.endc
.end
