cco centre frequency and gain

* supply and input common mode
vdd vdd 0 {vdd}
vcm cm 0 0.6
ven en 0 pwl(0 0 10n 0 11n {vdd})

* dac unit bias held by the replica loop
iref vdd ref 5u
xbias ref en vbp vbn vbc vdd 0 bias

* cco 0, 8 units through their steering and swap switches
xu0_0 s0_0 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs0_0 w0_0 0 s0_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw0_0 top0 0 w0_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu0_1 s0_1 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs0_1 w0_1 0 s0_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw0_1 top0 0 w0_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu0_2 s0_2 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs0_2 w0_2 0 s0_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw0_2 top0 0 w0_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu0_3 s0_3 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs0_3 w0_3 0 s0_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw0_3 top0 0 w0_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu0_4 s0_4 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs0_4 w0_4 0 s0_4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw0_4 top0 0 w0_4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu0_5 s0_5 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs0_5 w0_5 0 s0_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw0_5 top0 0 w0_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu0_6 s0_6 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs0_6 w0_6 0 s0_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw0_6 top0 0 w0_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu0_7 s0_7 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs0_7 w0_7 0 s0_7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw0_7 top0 0 w0_7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xr0 cm top0 0 rppd w=1u l=37.3u m=1 b=0
xdut0 top0 out0 en vdd 0 cco
* a pfd input as the load, the pfd held disabled
xload0 out0 0 up0 dn0 0 vdd 0 pfd

* cco 1, 9 units through their steering and swap switches
xu1_0 s1_0 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs1_0 w1_0 0 s1_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw1_0 top1 0 w1_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu1_1 s1_1 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs1_1 w1_1 0 s1_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw1_1 top1 0 w1_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu1_2 s1_2 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs1_2 w1_2 0 s1_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw1_2 top1 0 w1_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu1_3 s1_3 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs1_3 w1_3 0 s1_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw1_3 top1 0 w1_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu1_4 s1_4 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs1_4 w1_4 0 s1_4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw1_4 top1 0 w1_4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu1_5 s1_5 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs1_5 w1_5 0 s1_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw1_5 top1 0 w1_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu1_6 s1_6 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs1_6 w1_6 0 s1_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw1_6 top1 0 w1_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu1_7 s1_7 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs1_7 w1_7 0 s1_7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw1_7 top1 0 w1_7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu1_8 s1_8 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs1_8 w1_8 0 s1_8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw1_8 top1 0 w1_8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xr1 cm top1 0 rppd w=1u l=37.3u m=1 b=0
vsense1 top1 ring1 0
xdut1 ring1 out1 en vdd 0 cco
xload1 out1 0 up1 dn1 0 vdd 0 pfd

* cco 2, 10 units through their steering and swap switches
xu2_0 s2_0 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs2_0 w2_0 0 s2_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw2_0 top2 0 w2_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu2_1 s2_1 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs2_1 w2_1 0 s2_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw2_1 top2 0 w2_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu2_2 s2_2 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs2_2 w2_2 0 s2_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw2_2 top2 0 w2_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu2_3 s2_3 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs2_3 w2_3 0 s2_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw2_3 top2 0 w2_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu2_4 s2_4 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs2_4 w2_4 0 s2_4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw2_4 top2 0 w2_4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu2_5 s2_5 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs2_5 w2_5 0 s2_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw2_5 top2 0 w2_5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu2_6 s2_6 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs2_6 w2_6 0 s2_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw2_6 top2 0 w2_6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu2_7 s2_7 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs2_7 w2_7 0 s2_7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw2_7 top2 0 w2_7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu2_8 s2_8 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs2_8 w2_8 0 s2_8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw2_8 top2 0 w2_8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xu2_9 s2_9 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xs2_9 w2_9 0 s2_9 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xw2_9 top2 0 w2_9 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xr2 cm top2 0 rppd w=1u l=37.3u m=1 b=0
xdut2 top2 out2 en vdd 0 cco
xload2 out2 0 up2 dn2 0 vdd 0 pfd

.options reltol=1e-3
.tran 0.1n 3.5u 0 0.25n
.save v(out0) v(out1) v(out2) v(ring1) i(vsense1) v(xdut1.a5)

.control
run
meas tran ta0 when v(out0)=0.6 rise=1 td=2u
meas tran tb0 when v(out0)=0.6 rise=21 td=2u
meas tran ta1 when v(out1)=0.6 rise=1 td=2u
meas tran tb1 when v(out1)=0.6 rise=21 td=2u
meas tran ta2 when v(out2)=0.6 rise=1 td=2u
meas tran tb2 when v(out2)=0.6 rise=21 td=2u
meas tran vtop avg v(ring1) from=2u to=3u
meas tran itop avg i(vsense1) from=2u to=3u
meas tran tapmax max v(xdut1.a5) from=2u to=3u
meas tran tapmin min v(xdut1.a5) from=2u to=3u
let f0 = 20 / (tb1 - ta1) / 1e6
let f8 = 20 / (tb0 - ta0) / 1e6
let f10 = 20 / (tb2 - ta2) / 1e6
let kcco = (f10 - f8) / 2
let power = vtop * itop * 1e6
let swing = tapmax - tapmin
echo "f0_mhz = $&f0"
echo "kcco_idac_mhz = $&kcco"
echo "vcco_v = $&vtop"
echo "power_uw = $&power"
echo "swing_v = $&swing"
.endc
.end
