dac unit current spread

* The bias block and one ring set vbp and the top voltage at the run's own corner and supply. This
* configuration lists the drawn array alone, and a bench cannot add cells to it, so both blocks are
* read in from the same schematic netlists that the modulator's configuration simulates.
.include build/xschem/bias.spice
.include build/xschem/cco.spice
.include build/xschem/pfd.spice
.include build/xschem/rin.spice

* supply, reference and enable with real edges; en is 0 in the dc sweep, which stops the fixtures
vdd vdd 0 {vdd}
iref vdd ref 5u
venable enable_source 0 pwl(0 0 10n 0 11n {vdd})
renable enable_source en 1k

* bias block with the array as its load
xbias ref en vbp vbn vbc vdd 0 bias
xwvbp vbp 0 cparasitic c=40f

* one ring at the balanced code: nine units through their steering and swap switches, and Rin from
* the common mode through the source resistance
xunit0 source0 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xsteer0 line0 0 source0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswap0 top 0 line0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xunit1 source1 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xsteer1 line1 0 source1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswap1 top 0 line1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xunit2 source2 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xsteer2 line2 0 source2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswap2 top 0 line2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xunit3 source3 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xsteer3 line3 0 source3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswap3 top 0 line3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xunit4 source4 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xsteer4 line4 0 source4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswap4 top 0 line4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xunit5 source5 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xsteer5 line5 0 source5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswap5 top 0 line5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xunit6 source6 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xsteer6 line6 0 source6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswap6 top 0 line6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xunit7 source7 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xsteer7 line7 0 source7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswap7 top 0 line7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xunit8 source8 vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1
xsteer8 line8 0 source8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswap8 top 0 line8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vcm cm 0 0.6
rsource cm vin 100
xrin vin cm top cm 0 rin
xring top ring_out en vdd 0 cco
xload ring_out 0 loadup loaddn 0 vdd 0 pfd
xwtop top 0 cparasitic c=30f
xwout ring_out 0 cparasitic c=5f

* vbp is held for the sweep through rhold, which is open during the transient
vhold hold 0 0
rhold hold vbp 1e12

* the array, both outputs at the ring's top voltage once the transient has found it
voutp outp 0 0.5
voutn outn 0 0.5
xdut outp outn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sel_b16 sel_b17 swap swap_b vbp vdd dac

* step k steers unit k alone to outn: half a through a_one, half b through b_zero, swap low
vstep k 0 0
vswap swap 0 0
vswap_b swap_b 0 {vdd}
bsel0 sel0 0 v = {vdd} * u(0.5 - abs(v(k) - 0))
bsel_b0 sel_b0 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 0)))
bsel1 sel1 0 v = {vdd} * u(0.5 - abs(v(k) - 1))
bsel_b1 sel_b1 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 1)))
bsel2 sel2 0 v = {vdd} * u(0.5 - abs(v(k) - 2))
bsel_b2 sel_b2 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 2)))
bsel3 sel3 0 v = {vdd} * u(0.5 - abs(v(k) - 3))
bsel_b3 sel_b3 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 3)))
bsel4 sel4 0 v = {vdd} * u(0.5 - abs(v(k) - 4))
bsel_b4 sel_b4 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 4)))
bsel5 sel5 0 v = {vdd} * u(0.5 - abs(v(k) - 5))
bsel_b5 sel_b5 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 5)))
bsel6 sel6 0 v = {vdd} * u(0.5 - abs(v(k) - 6))
bsel_b6 sel_b6 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 6)))
bsel7 sel7 0 v = {vdd} * u(0.5 - abs(v(k) - 7))
bsel_b7 sel_b7 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 7)))
bsel8 sel8 0 v = {vdd} * u(0.5 - abs(v(k) - 8))
bsel_b8 sel_b8 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 8)))
bsel9 sel9 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 9)))
bsel_b9 sel_b9 0 v = {vdd} * u(0.5 - abs(v(k) - 9))
bsel10 sel10 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 10)))
bsel_b10 sel_b10 0 v = {vdd} * u(0.5 - abs(v(k) - 10))
bsel11 sel11 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 11)))
bsel_b11 sel_b11 0 v = {vdd} * u(0.5 - abs(v(k) - 11))
bsel12 sel12 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 12)))
bsel_b12 sel_b12 0 v = {vdd} * u(0.5 - abs(v(k) - 12))
bsel13 sel13 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 13)))
bsel_b13 sel_b13 0 v = {vdd} * u(0.5 - abs(v(k) - 13))
bsel14 sel14 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 14)))
bsel_b14 sel_b14 0 v = {vdd} * u(0.5 - abs(v(k) - 14))
bsel15 sel15 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 15)))
bsel_b15 sel_b15 0 v = {vdd} * u(0.5 - abs(v(k) - 15))
bsel16 sel16 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 16)))
bsel_b16 sel_b16 0 v = {vdd} * u(0.5 - abs(v(k) - 16))
bsel17 sel17 0 v = {vdd} * (1 - u(0.5 - abs(v(k) - 17)))
bsel_b17 sel_b17 0 v = {vdd} * u(0.5 - abs(v(k) - 17))

.options reltol=1e-4
.save v(vbp) v(top) v(ring_out) i(voutn)

.control
set num_threads=1

* vbp and the ring's top voltage over two periods from 1.1 us, when the replica loop has brought
* Idac within 2% of its final value at slow; the transient runs at the cco_pair bench's tolerance,
* and the sweep at the deck's own
option reltol=1e-3
tran 0.1n 1.35u 0 0.25n
meas tran ring_first when v(ring_out)=0.6 rise=1 td=1.1u
meas tran ring_last when v(ring_out)=0.6 rise=3 td=1.1u
meas tran vbp_v avg v(vbp) from=ring_first to=ring_last
meas tran vcco_v avg v(top) from=ring_first to=ring_last
echo "vbp_v = $&vbp_v"
echo "vcco_v = $&vcco_v"

option reltol=1e-4
alter vhold dc = $&vbp_v
alter rhold resistance = 1e-3
alter voutp dc = $&vcco_v
alter voutn dc = $&vcco_v
dc vstep 0 17 1
let units = i(voutn)
let count = length(units)
let unit_mean = mean(units)
let deviation = units - unit_mean
let unit_sigma = sqrt(mean(deviation * deviation) * count / (count - 1))
let unit_sigma_pct = 100 * unit_sigma / unit_mean
let unit_ua = unit_mean * 1e6
let spread_pct = 100 * (vecmax(units) - vecmin(units)) / unit_mean
echo "units = $&count"
echo "unit_ua = $&unit_ua"
echo "unit_spread_pct = $&spread_pct"
echo "unit_sigma_pct = $&unit_sigma_pct"
.endc
.end
