dac unit current spread

* cco top voltage of each corner, the cco bench's vcco_v on the schematic, picked by the corner's supply
.param vcco_tt=0.532 vcco_slow=0.603 vcco_fast=0.446
.param vcco={vdd < 1.14 ? vcco_slow : (vdd > 1.26 ? vcco_fast : vcco_tt)}

* reference current of each corner, the bias bench's idac_ua on the schematic, picked by the corner's supply
.param iunit_tt=7.73u iunit_slow=8.34u iunit_fast=7.14u
.param iunit={vdd < 1.14 ? iunit_slow : (vdd > 1.26 ? iunit_fast : iunit_tt)}

* supply and reference
vdd vdd 0 {vdd}
iref vbp 0 {iunit}

* vbp from a diode-connected unit, because the bias block is not drawn; its own mismatch moves every
* unit alike and leaves the spread
xref vbp vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 m=1

* the array, both outputs at the cco top voltage
voutp outp 0 {vcco}
voutn outn 0 {vcco}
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
.save i(voutn) v(vbp)

.control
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
let vbp_v = mean(v(vbp))
echo "vbp_v = $&vbp_v"
echo "unit_ua = $&unit_ua"
echo "unit_spread_pct = $&spread_pct"
echo "unit_sigma_pct = $&unit_sigma_pct"
.endc
.end
