cco pair frequency mismatch at the balanced code

* supply, reference and enable with real edges
vdd vdd 0 {vdd}
iref vdd ref 5u
venable enable_source 0 pwl(0 0 10n 0 11n {vdd})
renable enable_source en 1k

* vbp from the bias block, loaded by the array as in the modulator. The rings are read over five
* periods from 1.1 us, when the replica loop has brought Idac within 2% of its final value at slow;
* later windows, up to 1.9 us, moved the mismatch by less than 0.01% at tt and slow.
xbias ref en vbp vbn vbc vdd 0 bias

* equal inputs at the common mode through the source resistance
vcm cm 0 0.6
rsource_p cm vinp 100
rsource_n cm vinn 100
xrin vinp vinn topp topn 0 rin

* balanced code: every bit high, so half A feeds topn and half B topp, nine units each
xdac dacp dacn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd vbp vdd dac
vsensep dacp topp 0
vsensen dacn topn 0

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
xwvbn vbn 0 cparasitic c=20f
xwvbc vbc 0 cparasitic c=20f

.options reltol=1e-3
.tran 0.1n 1.5u 0 0.25n
.save v(ccop) v(ccon) v(topp) v(topn) i(vsensep) i(vsensen)

.control
set num_threads=1
run
meas tran tp_first when v(ccop)=0.6 rise=1 td=1.1u
meas tran tp_last when v(ccop)=0.6 rise=6 td=1.1u
meas tran tn_first when v(ccon)=0.6 rise=1 td=1.1u
meas tran tn_last when v(ccon)=0.6 rise=6 td=1.1u
meas tran idac_p avg i(vsensep) from=tp_first to=tp_last
meas tran idac_n avg i(vsensen) from=tn_first to=tn_last
meas tran vcco_p avg v(topp) from=tp_first to=tp_last
meas tran vcco_n avg v(topn) from=tn_first to=tn_last
let fp = 5 / (tp_last - tp_first)
let fn = 5 / (tn_last - tn_first)
let fp_mhz = fp / 1e6
let mismatch = 200 * (fp - fn) / (fp + fn)
let idac_ua = 1e6 * (idac_p + idac_n) / 18
let vcco = (vcco_p + vcco_n) / 2
echo "fp_mhz = $&fp_mhz"
echo "idac_ua = $&idac_ua"
echo "vcco_v = $&vcco"
echo "mismatch_pct = $&mismatch"
.endc
.end
