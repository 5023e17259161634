bias start-up and dac unit current

* supplies, enable and reference
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
ven en 0 pwl(0 0 100n 0 101n {vdd})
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
* load step on vbp after settling, for the loop's damping
ikick vbp 0 pwl(0 0 2.6u 0 2.61u 0.3u)

.tran 0.1n 5u 0 0.25n
.save i(vsense) i(vbias) v(top) v(xdut.rep) v(xdut.vr) v(vbp)

.control
run
meas tran idac avg i(vsense) from=2.1u to=2.6u
meas tran isupply avg i(vbias) from=2.1u to=2.6u
meas tran vrep avg v(xdut.rep) from=2.1u to=2.6u
meas tran vtop avg v(top) from=2.1u to=2.6u
let error = abs(i(vsense) / idac - 1)
meas tran tsettle when error=0.01 cross=last from=0 to=2.6u

* kick response: the first dip below the final level, then the overshoot above it
meas tran ripplemax max v(vbp) from=2.1u to=2.6u
meas tran ripplemin min v(vbp) from=2.1u to=2.6u
meas tran vfinal avg v(vbp) from=4.6u to=5u
let ripple = ripplemax - ripplemin

* a decaying ring has its deepest dip first, so the dip is the lowest point after the kick
let kicked = v(vbp) + 10 * (time lt 2.6u)
let vdip = vecmin(kicked)
let dip = vfinal - vdip
let dipmark = time * (kicked le vdip)
let tdip = vecmax(dipmark)
let after = v(vbp) - 10 * (time lt tdip)
let vpeak = vecmax(after)
let overshoot = vpeak - vfinal

* a dip that is not clear of the ripple, or not over before the final window, has no margin to read,
* so the margin is printed as 0 to fail the row
let found = (dip gt 3 * ripple) * (tdip lt 4.6u)
let ratio = 0
let pm_deg = 0
if found > 0
  let ratio = 3 * ripple / dip
  if overshoot > 3 * ripple
    let ratio = overshoot / dip
  end

  * a second-order loop rings with successive peaks in the ratio exp(-pi zeta / sqrt(1 - zeta^2));
  * an overshoot hidden in the ripple is taken at three times the ripple, so the margin is a lower bound
  let logratio = -ln(ratio)
  let zeta = logratio / sqrt(pi^2 + logratio^2)
  let pm_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
end
let dip_mv = 1000 * dip
let dip_us = (tdip - 2.6e-6) * 1e6
let idac_ua = idac * 1e6
let settle_us = (tsettle - 100e-9) * 1e6
let supply_ua = -isupply * 1e6
echo "idac_ua = $&idac_ua"
echo "settle_us = $&settle_us"
echo "kick_dip_mv = $&dip_mv"
echo "kick_dip_found = $&found"
echo "kick_dip_us = $&dip_us"
echo "kick_overshoot_ratio = $&ratio"
echo "pm_deg = $&pm_deg"
echo "supply_ua = $&supply_ua"
echo "vrep_v = $&vrep"
echo "vtop_v = $&vtop"
.endc
.end
