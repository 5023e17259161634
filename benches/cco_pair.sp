cco pair frequency mismatch at the balanced code

* unit current of each corner, the bias bench's idac_ua, picked by the corner's supply
.param iunit_tt=7.73u iunit_slow=8.34u iunit_fast=7.14u
.param iunit={vdd < 1.14 ? iunit_slow : (vdd > 1.26 ? iunit_fast : iunit_tt)}

* supply and enable with real edges
vdd vdd 0 {vdd}
venable enable_source 0 pwl(0 0 10n 0 11n {vdd})
renable enable_source en 1k

* vbp from a diode-connected unit rather than the bias block, whose oscillating replica needs
* 1.5 us to settle at slow; vbp is common to both rings, so its source leaves the pair's difference
iref vbp 0 {iunit}
xref vbp vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1

* equal inputs at the common mode through the source resistance
vcm cm 0 0.6
rsource_p cm vinp 100
rsource_n cm vinn 100
xrin vinp vinn topp topn 0 rin

* balanced code: every bit high, so half A feeds topn and half B topp, nine units each
xdac topp topn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd vbp vdd dac

* the pair, loaded by the pfd's inputs; the pfd is held disabled, since its reset pulse does not
* load the rings
xccop topp ccop en vdd 0 cco
xccon topn ccon en vdd 0 cco
xload ccop ccon loadup loaddn 0 vdd 0 pfd

* estimated wire loads as in the top level
xwtopp topp 0 cparasitic c=30f
xwtopn topn 0 cparasitic c=30f
xwccop ccop 0 cparasitic c=5f
xwccon ccon 0 cparasitic c=5f
xwvbp vbp 0 cparasitic c=40f

.options reltol=1e-3
.tran 0.1n 1.25u 0 0.25n
.save v(ccop) v(ccon)

.control
set num_threads=1
run
meas tran tp_first when v(ccop)=0.6 rise=1 td=0.5u
meas tran tp_last when v(ccop)=0.6 rise=11 td=0.5u
meas tran tn_first when v(ccon)=0.6 rise=1 td=0.5u
meas tran tn_last when v(ccon)=0.6 rise=11 td=0.5u
let fp = 10 / (tp_last - tp_first)
let fn = 10 / (tn_last - tn_first)
let fp_mhz = fp / 1e6
let mismatch = 200 * (fp - fn) / (fp + fn)
echo "fp_mhz = $&fp_mhz"
echo "mismatch_pct = $&mismatch"
.endc
.end
