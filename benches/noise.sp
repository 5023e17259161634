marvix input-referred noise, rin, dac, bias and the two ccos

vdd vdd 0 {vdd}
vcm cm 0 0.6
ven en 0 {vdd}
iref vdd ref 5u

* differential input through the source resistance
vdiff diff 0 dc 0 ac 1
einp inp_s cm diff 0 0.5
einn inn_s cm diff 0 -0.5
rsrcp inp_s inp_m 100
rsrcn inn_s inn_m 100
vinp inp_m vinp 0
vinn inn_m vinn 0

xrin vinp vinn topp topn 0 rin
xbias ref en vbp vbn vbc vdd 0 bias
xdac topp topn a0 a1 a2 a3 a4 a5 a6 a7 a8 b0 b1 b2 b3 b4 b5 b6 b7 b8 a_b0 a_b1 a_b2 a_b3 a_b4 a_b5 a_b6 a_b7 a_b8 b_b0 b_b1 b_b2 b_b3 b_b4 b_b5 b_b6 b_b7 b_b8 swap swap_b vbp vdd dac

* current into each cco, made a voltage for .noise
vsensep topp ringp 0
vsensen topn ringn 0
hsensep sensep devices vsensep 1
hsensen sensen 0 vsensen 1
xccop ringp outp en vdd 0 cco
xccon ringn outn en vdd 0 cco
* the pfd's inputs as the load, the pfd held disabled
xload outp outn loadup loaddn 0 vdd 0 pfd

* steering code, dp = 5 and dm = 4
vswap swap 0 0
vswapb swap_b 0 {vdd}
vsa0 a0 0 {vdd}
vsab0 a_b0 0 0
vsa1 a1 0 {vdd}
vsab1 a_b1 0 0
vsa2 a2 0 {vdd}
vsab2 a_b2 0 0
vsa3 a3 0 {vdd}
vsab3 a_b3 0 0
vsa4 a4 0 {vdd}
vsab4 a_b4 0 0
vsa5 a5 0 0
vsab5 a_b5 0 {vdd}
vsa6 a6 0 0
vsab6 a_b6 0 {vdd}
vsa7 a7 0 0
vsab7 a_b7 0 {vdd}
vsa8 a8 0 0
vsab8 a_b8 0 {vdd}
vsb0 b0 0 {vdd}
vsbb0 b_b0 0 0
vsb1 b1 0 {vdd}
vsbb1 b_b1 0 0
vsb2 b2 0 {vdd}
vsbb2 b_b2 0 0
vsb3 b3 0 {vdd}
vsbb3 b_b3 0 0
vsb4 b4 0 0
vsbb4 b_b4 0 {vdd}
vsb5 b5 0 0
vsbb5 b_b5 0 {vdd}
vsb6 b6 0 0
vsbb6 b_b6 0 {vdd}
vsb7 b7 0 0
vsbb7 b_b7 0 {vdd}
vsb8 b8 0 0
vsbb8 b_b8 0 {vdd}

* The ring's own inverter devices at half the swing, for Vchar. The ramped pairs give ID and gm
* (the second of each with its gate 5 mV further on) at V/2 in the one-unit transient; the PMOS
* source and bulk ramp at twice the gate. The held pair is set to V/2 after that transient, and
* its drain currents add to the noise output, so .noise reports their sources beside the others
* without a run of its own; the output's total is not used.
vramp ramp 0 pwl(0 0.15 1.7u 0.4)
vrampn rampn 0 pwl(0 0.155 1.7u 0.405)
vrampp rampp 0 pwl(0 0.145 1.7u 0.395)
vramps ramps 0 pwl(0 0.3 1.7u 0.8)
vsna ramp sna 0
vsnb ramp snb 0
xna sna ramp 0 0 sg13_lv_nmos w=19.2u l=0.5u ng=6 m=1
xnb snb rampn 0 0 sg13_lv_nmos w=19.2u l=0.5u ng=6 m=1
vspa spa ramp 0
vspb spb ramp 0
xpa spa ramp ramps ramps sg13_lv_pmos w=38.4u l=0.5u ng=12 m=1
xpb spb rampp ramps ramps sg13_lv_pmos w=38.4u l=0.5u ng=12 m=1
vheldn heldn 0 0.25
vheldp heldp 0 0.25
vhelds helds 0 0.5
vsnc heldn snc 0
vspc spc heldp 0
xnc snc heldn 0 0 sg13_lv_nmos w=19.2u l=0.5u ng=6 m=1
xpc spc heldp helds helds sg13_lv_pmos w=38.4u l=0.5u ng=12 m=1
hdevn devn 0 vsnc 1
hdevp devices devn vspc 1

.options reltol=1e-3
.save v(outp) v(outn) v(ringp) v(ringn) v(vinp) v(vinn) v(xccop.a5) v(xbias.a5) v(vdd) v(ramp) i(vsensep) i(vsensen) i(vinp) i(vinn) i(vsna) i(vsnb) i(vspa) i(vspb)

* end of the first pre-run, and the replica phases at which the bias noise is taken
.param prerun = 3u
.param phase_shift = 0
.csparam prerun = {prerun}
.csparam phase_shift = {phase_shift}

.control
* the rings have no dc solution, so every operating point is the end of a transient, and the
* transient below starts from the same state because uic keeps the pre-run's node voltages
optran 0 0 0 0.5n 3u 0

* one-unit step: half a gets 5 ones, so ccon has 10 units and ccop 8
tran 0.1n 1.7u 0 0.25n uic
meas tran supply avg v(vdd) from=0.1u to=1.6u
set supply_v = "$&supply"
meas tran tp1 when v(outp)=0.6 rise=5
meas tran tp2 when v(outp)=0.6 rise=22
meas tran tn1 when v(outn)=0.6 rise=5
meas tran tn2 when v(outn)=0.6 rise=22
meas tran vtopp avg v(ringp) from=0.6u to=1.6u
meas tran vtopn avg v(ringn) from=0.6u to=1.6u
meas tran itopp avg i(vsensep) from=0.6u to=1.6u
meas tran itopn avg i(vsensen) from=0.6u to=1.6u
meas tran iinp avg i(vinp) from=0.6u to=1.6u
meas tran iinn avg i(vinn) from=0.6u to=1.6u
meas tran vinp_v avg v(vinp) from=0.6u to=1.6u
meas tran tapmax max v(xccop.a5) from=0.6u to=1.6u
meas tran tapmin min v(xccop.a5) from=0.6u to=1.6u
meas tran repmax max v(xbias.a5) from=0.6u to=1.6u
meas tran repmin min v(xbias.a5) from=0.6u to=1.6u
let repmid = (repmax + repmin) / 2
set repmid_v = "$&repmid"
meas tran replica_ten trig v(xbias.a5) val=$repmid_v td=0.9u rise=1 targ v(xbias.a5) val=$repmid_v td=0.9u rise=11
let f8 = 17 / (tp2 - tp1)
let f10 = 17 / (tn2 - tn1)
let f0_mhz = (f8 + f10) / 2e6
let kcco_idac_mhz = (f10 - f8) / 2e6
let idac_ua = 1e6 * ((itopn - iinn) - (itopp - iinp)) / 2
let kcco_hz_per_a = (f10 - f8) / (itopn - itopp)
let vcco_v = (vtopp + vtopn) / 2
let power_uw = 1e6 * (vtopp * itopp + vtopn * itopn) / 2
let swing_v = tapmax - tapmin
let rin_ohm = (vinp_v - vtopp) / iinp
let r_ring_ohm = (vtopn - vtopp) / (itopn - itopp)
let replica_mhz = 10 / replica_ten / 1e6
let replica_period = replica_ten / 10
set replica_period_s = "$&replica_period"
echo "f0_mhz = $&f0_mhz"
echo "kcco_idac_mhz = $&kcco_idac_mhz"
echo "kcco_hz_per_a = $&kcco_hz_per_a"
echo "idac_ua = $&idac_ua"
echo "vcco_v = $&vcco_v"
echo "power_uw = $&power_uw"
echo "swing_v = $&swing_v"
echo "rin_ohm = $&rin_ohm"
echo "r_ring_ohm = $&r_ring_ohm"
echo "replica_mhz = $&replica_mhz"
let half = swing_v / 2
set half_v = "$&half"
set swing_s = "$&swing_v"
meas tran n_id find i(vsna) when v(ramp)=$half_v
meas tran n_id_step find i(vsnb) when v(ramp)=$half_v
meas tran p_id find i(vspa) when v(ramp)=$half_v
meas tran p_id_step find i(vspb) when v(ramp)=$half_v
echo "n_id = $&n_id"
echo "n_id_step = $&n_id_step"
echo "p_id = $&p_id"
echo "p_id_step = $&p_id_step"
alter vheldn dc = $half_v
alter vheldp dc = $half_v
alter vhelds dc = $swing_s

* balanced code, dp = dm = 4; a dec sweep stops at its last grid point below fstop (199.5 kHz
* for 1 Hz to 250 kHz), so every sweep starts at 250 kHz / 10^5.4, where its grid meets 250 kHz
save all
alter vsa4 dc = 0
alter vsab4 dc = $supply_v
noise v(sensep, sensen) vdiff dec 10 0.9952679 250.25k 1
print all > noise_balanced.txt

* unbalanced code, dp = 5 and dm = 3, at eight operating points spread over one replica period
* because .noise on the oscillating replica depends on the instant its pre-run ends
alter vsa4 dc = $supply_v
alter vsab4 dc = 0
alter vsb3 dc = 0
alter vsbb3 dc = $supply_v
foreach phase 0 1 2 3 4 5 6 7
  let prerun_end = prerun + ($phase + phase_shift) * $replica_period_s / 8
  set prerun_end_s = "$&prerun_end"
  optran 0 0 0 0.5n $prerun_end_s 0
  noise v(sensep, sensen) vdiff dec 10 0.9952679 250.25k 1
  print all > noise_unbalanced_{$phase}.txt
end
.endc
.end
