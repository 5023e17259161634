# Marvix

Marvix is a second-order, purely VCO-based continuous-time delta-sigma modulator on IHP SG13G2
(sg13_lv devices, 1.2 V). It converts a ±0.4 V differential input about 0.6 V common mode at
16 MHz for a 250 kHz telemetry band. Two current-controlled oscillators (CCOs) form the first
integrator, a tri-state PFD compares their phases, and two switched ring oscillators (SROs) form
the second integrator and the quantizer. The PMOS NRZ feedback DAC is itself the bias of the CCOs:
its 18 units of Idac are steered between the two CCO top nodes, so the current that carries the
feedback also sets the CCO centre frequency. A constant-frequency bias sets Idac from a replica of
the CCO ring, so f0 follows R C and not the device corners.

This is the first transistor-level build. The DAC array is drawn and checked in a configuration of
its own, the modulator is simulated from the schematics, and the whole modulator converts at the
typical corner. The model and the decimator do not exist yet. What is met and what is open is
listed below and in `signoff/pending`.

```
 vinp --Rin--+--[CCO_P]--level shifter--+            +--UP--> SRO_A --ph[8:0]--> sampler --dp--+
             |                          +--> PFD ----+                                         |
 vinn --Rin--+--[CCO_N]--level shifter--+            +--DN--> SRO_B --ph[8:0]--> sampler --dm--+
             ^                                                                                 |
             |      DAC: 18 PMOS units of Idac, half A and half B         chop: word select    |
             +----- (lines swapped with the chop phase) <---- a, a_b, b, b_b <-- and phase  <--+
                    vbp from the replica bias (constant frequency)
```

## Results

All figures are from ngspice on the schematics (estimated wire loads, junction areas from the
kit's device wrappers), except the DAC array's own rows, which are on its extracted netlist
(capacitance only). The run that made each figure is named beside it.

### Loop at typical

The loop bench at tt (1.2 V, 27 C), run by `signoff run signoff/marvix.toml` in CI (clean-clone
.ci/run of commit 3b85139, 3800 s of wall time): the start-up run, the 30-cycle prefix and the
three level runs continued from it (see Simulation). Each level is read with a sinc3 weight over
cycles 39 to 74 after en, with the plain mean beside it. FS is the measured full-scale code,
(code(+0.8) − code(−0.8)) / 1.6, and the nominal full-scale code is 2.75. No run stopped.

| figure | sinc3 weight | plain mean | limit |
| --- | --- | --- | --- |
| code at +0.8 FS | 2.1262 | 2.1389 | |
| code at 0 | 0.0000 | 0.0000 | |
| code at −0.8 FS | −2.1325 | −2.1389 | |
| span over the nominal full-scale code (FS) | 1.549 | | 1.2 to 2.0 (function_typ) |
| offset (% FS) | 0.000 | | ±1 (offset_typ) |
| bow (% FS) | −0.120 | | ±1 (bow_typ) |
| gain error (%) | −3.21 | | reported |
| start-up code, cycles 48 to 80 of the start-up run | 2.1247 | 2.1212 | |
| start-up error (% FS) | −0.054 | | ±2 (startup_settle) |
| rings running over cycles 16 to 48 | 4 | | at least 4 (startup_rings) |
| longest run at the end of range from cycle 48 (cycles) | 0 | | at most 8 (end_run) |
| longest run at floor(18 fH / fs) = 7 from cycle 48 (cycles), fH 6.387 MHz | 0 | | at most 8 (end_run_saturated) |
| supply power over cycles 39 to 74 of the zero run (µW), iref included | 228.8 | | at most 250 (power) |

| run | cycles | CPU-s a cycle | time points a cycle | Newton iterations a cycle |
| --- | --- | --- | --- | --- |
| start-up | 81 | 45.0 | 731 | 3,061 |
| prefix | 30 | 36.2 | 576 | 2,363 |
| +0.8 FS | 45 | 45.6 | 748 | 3,133 |
| zero | 45 | 37.0 | 613 | 2,532 |
| −0.8 FS | 45 | 46.2 | 747 | 3,131 |

The DAC is simulated from its schematic with estimated wire loads, so offset and bow are not yet
the extracted figures that the specification asks for (dac_in_loop on the pending list).

The 160-cycle level runs of `make levels-typ` (one transient a DC level from power-up, averaged
over the last 128 cycles; an earlier run of the same circuit with the earlier bench, before the deck ran half a cycle
longer) gave:

| figure | sinc3 weight | plain mean |
| --- | --- | --- |
| code at +0.8 FS | 2.1262 | 2.1094 |
| code at 0 | −0.0001 | 0.0000 |
| code at −0.8 FS | −2.1274 | −2.1172 |
| span over the nominal full-scale code (FS) | 1.547 | 1.537 |
| offset (% FS) | −0.004 | 0.000 |
| bow (% FS) | −0.02 | −0.15 |
| supply power over cycles 32 to 159 (µW), iref included, at +0.8 / 0 / −0.8 FS | 232.9 / 229.1 / 233.0 | |

### Blocks at every corner

Block benches (cco, sro, bias), run by `signoff run signoff/marvix.toml` in the clean-clone .ci/run
of commit 3b85139, except the bias loop's phase margin, which is from `signoff sim
signoff/marvix.toml bias` at each corner on branch bias, commit 31e578b (the same runs gave the
table's Idac and start-up figures again). Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C,
resistors and capacitors at worst case) and fast (ff, 1.32 V, 85 C, best case).

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| CCO f0 (MHz) | 16.5 to 23.75 | 19.19 | 16.71 | 23.22 |
| Kcco Idac, one DAC unit (MHz) | 0.61 to 0.83 | 0.897 (unmet) | 0.931 (unmet) | 0.850 (unmet) |
| CCO top voltage (V) | | 0.532 | 0.603 | 0.446 |
| SRO fL (MHz) | 0.5 to 1.5 | 0.956 | 0.871 | 1.002 |
| idle SRO count 18 fL / fs | 1.15 to 1.85 | 1.08 (unmet) | 0.98 (unmet) | 1.13 (unmet) |
| SRO fH (MHz) | at most 7.11 | 6.385 | 6.197 | 5.844 |
| a2 = 18 (fH − fL) / fs | 4.62 to 8.58 | 6.11 | 5.99 | 5.45 |
| SRO low-level margin to the flip-flop threshold (V) | at least 0.1 | 0.594 | 0.542 | 0.645 |
| SRO tap spacing, worst deviation (%) | at most 10 | 15.3 (unmet) | 5.2 | 32.0 (unmet) |
| Idac (µA) | 5 to 10 | 7.73 | 8.34 | 7.14 |
| bias start-up from en to 1% (µs) | at most 1.875 | 0.63 | 1.54 | 0.48 |
| bias loop phase margin (deg) | at least 45 | 0 (unmet, no dip) | 0 (unmet, no recovery) | 0 (unmet, no dip) |

A retune of the SRO's low-current legs (fL 1.233, 1.132 and 1.284 MHz, idle counts 1.39, 1.27 and
1.44, fH 6.915, 6.652 and 6.350 MHz at tt, slow and fast, in `signoff sim` runs on a branch) met the
idle-count row at the three corners, but it was taken back with the extracted array, because the
loop's start-up run stopped twice with both (Design failures). That retune was also run at
crossings of process, supply and temperature (`signoff sim` with `--at`). It missed at the fast
process with a 1.08 V supply, because with fixed leg currents from iref the ring's frequency falls
steeply with the supply:

| crossing | fL (MHz) | fH (MHz) | 18 fL / fs |
| --- | --- | --- | --- |
| ff, 1.08 V, 85 C | 1.741 | 9.444 (unmet) | 1.96 (unmet) |
| ff, 1.08 V, −20 C | 2.001 | 9.936 (unmet) | 2.25 (unmet) |
| ss, 1.32 V, −20 C | 0.799 | 4.765 | 0.90 (unmet) |
| tt, 1.08 V, 27 C | 1.484 | 8.674 (unmet) | 1.67 |

The bias loop's plant is an oscillating replica ring, which has no DC operating point to break the
loop at, so its phase margin is read from a 0.3 µA load step on vbp at 2.6 µs. The dip is the lowest
vbp between the step and the end of the run (5 µs), taken against the final level (the mean over the
last 0.4 µs), and the overshoot is the highest vbp after the dip. The ratio of the overshoot to the
dip gives the damping of a second-order loop, and an overshoot below three times the ripple before
the step is taken at that level, so the margin is then a lower bound. A dip that is not clear of
three times the ripple, or that falls in the final window, gives no margin, and the bench prints 0
degrees so that the row fails.

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| vbp before the step (V) | 0.5498 | 0.3711 | 0.7435 |
| ripple of vbp before the step (mV) | 0.006 | 0.49 | 0.005 |
| vbp over the last 0.4 µs (V) | 0.5416 | 0.1709 | 0.7341 |
| dip below the final level (mV) | 0.003 | 19.7, in the final window | 0.002 |
| phase margin (deg) | 0 | 0 | 0 |

At tt and fast, vbp falls by 8.2 and 9.4 mV and settles in about 0.6 µs without passing its final
level, so the step shows no ring to read a damping from. At slow the loop does not recover: vbp
falls at about 0.1 V/µs until the end of the run while rep rises from 0.62 to 0.80 V, and in a 12 µs
run of the slow deck (ngspice on the deck that `signoff sim` wrote, lengthened, not a signoff run)
it reached −0.09 V, where only the bench's load step holds it. The ripple at slow is the drift of
vbp that is still settling before the step.

### Noise at every corner

Bench noise, run by `signoff run signoff/marvix.toml` in the clean-clone .ci/run of commit 3b85139.
This is an estimate: .noise at an operating
point taken from the end of a 3 µs transient, integrated from 1 Hz to 250 kHz and referred to the
differential input, plus the CCO phase diffusion from the ring formula of "Phase Noise and Jitter
in CMOS Ring Oscillators" (Abidi) with each ring's own simulated power, swing and f0, and an excess
factor C = (8/3 eta)(V/Vchar) with eta = 1, Vchar = max((V/2 - Vt)/gamma, 2 n kT/q), gamma = 2/3,
n = 1.3. Thermal figures are in µVrms. The unbalanced code (DP 5, DM 3) shows the bias noise that
cancels at a balanced code.

| contributor | tt | slow | fast |
| --- | --- | --- | --- |
| CCO phase diffusion (excess factor) | 64.1 (21.2) | 65.6 (28.9) | 47.6 (7.8) |
| Rin | 8.0 | 7.7 | 8.3 |
| DAC units | 20.2 | 21.4 | 18.9 |
| bias, balanced code | 0.0 | 0.0 | 0.0 |
| bias, unbalanced code | 63.5 | 61.9 | 32.2 |
| total, balanced code | 67.7 | 69.4 | 51.9 |
| total, unbalanced code (the row's figure, limit 60) | 93.1 | 93.0 | 61.1 |
| DAC unit flicker, balanced code (not in the row) | 50.0 | 57.5 | 42.9 |

The noise row is not met. The ring runs near threshold (Vcco about 0.53 V against a Vt of 0.23 V),
so its excess factor is about three times the budget's 7, and the replica bias passes its own
noise to every unit inside the band.


## Running it

Two commands do the set-up and the work on a fresh machine, from the project's root:

| command | what it does |
| --- | --- |
| `make loop-typ` | the main job: builds the netlists and the DAC layout and runs the loop bench at typical as CI does (the start-up run, the prefix and three level runs, on up to four cores, about an hour), printing the loop figures |
| `make test` | builds the netlists and the DAC layout, runs the measurement tests and runs `signoff run` whole on each configuration in `signoff/`; this is what CI runs (`.ci/run`) |

`make loop-corner CORNER=slow SAMPLES=2` runs one corner's nominal point and its two mismatch
samples, which CI leaves out for their cost. `make levels-typ` runs the three 160-cycle level runs
(more than two hours on three free cores, at 40 to 51 CPU-s a cycle), and `make step-study` runs
the step-setting comparison described in Simulation cost. These go through `build/long.toml`,
which the Makefile writes: the project's configuration with three times its time-outs, since the
loop bench allows its runs 90 minutes. `make layout` draws the DAC array into `build/layout/` and
`make layout-png` renders its picture.

The project needs these tools of the machine image: ngspice 45 with the kit's OSDI models, xschem,
tclsh 8.6, the IHP SG13G2 kit under `$PDK_ROOT` and a Python with the klayout module in
`$PYTHON_EXE` for the layout. It also needs `signoff`, the project's sign-off
command, which judges every row of the specification from the project's benches. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. `.ci/run` installs the Debian packages that it uses (make, tcl, tcllib) when they are
missing.

## Ports

| port | direction | description |
| --- | --- | --- |
| vinp, vinn | analog in | differential input, 0.6 V common mode, ±0.4 V differential full scale |
| clk | in | 16 MHz sampling clock, 50% duty |
| en | in | enable; low stops every ring, turns the bias off and resets the samplers, the chop and the PFD |
| iref | analog in | 5 µA reference current sunk by the bias block |
| a[8:0], b[8:0] | out | the words that steer DAC halves A and B in the cycle |
| chop | out | the chop phase of that cycle; when it is high, half A carries the DM word |
| vdd, vss | supply | 1.08 to 1.32 V |

The code of a cycle is y = count(a) − count(b) when chop is low and count(b) − count(a) when it is
high, from −9 to +9, positive for positive vinp − vinn.

## Blocks

Leaf cells are xschem schematics in `xschem/`, netlisted by the Makefile into `build/xschem/`. The
top level `spice/marvix.spice` is hand-written SPICE.

| cell | contents | transistors |
| --- | --- | --- |
| rin | two rppd input resistors, 9.7 kΩ (w 2 µm, l 74.5 µm) | 0 |
| cco | nine pseudo-differential current-starved stages with quarter-strength cross-coupling, each fed from the top node through its own rppd, and a latched level shifter on one tap | 82 |
| pfd | two sg13g2_dfrbpq_1 and the reset gate | 74 |
| sro | nine single-ended stages, each starved on both edges by its own legs (cascoded NMOS from vbn and vbc, PMOS from an inner mirror), I_L always on and I_H switched by ctl | 95 |
| sampler | nine sample and nine delay sg13g2_dfrbpq_1 and nine sg13g2_xor2_1 | 670 |
| chop | divide-by-32 ripple counter retimed to the clock, and the word select (a22oi and inverter per bit) that gives each DAC half its word and complement | 388 |
| dac | 18 PMOS units (w 6 µm, l 3 µm) with steering pairs, the line-swap switches and dummies; drawn (DAC array below) | 66 |
| bias | replica of the CCO ring at 1/20, rppd set resistor, OTA driving vbp with a 20 µm × 20 µm MIM filter, start-up leak, iref diode and the SRO cascode bias | 94 |

The whole modulator has 2,316 transistors.

### Design notes

- SRO_A always takes UP and SRO_B DN. At each chop toggle the chop cell selects which sampler word
  steers each DAC half, at the same clock edge as the line swap. Swapping the UP and DN drives
  instead would move the SROs' uncounted phase residues into the opposite role, an error that only
  the first integrator shapes. The complements for the steering pairs come from the chop cell,
  after the selection.
- The SRO is a single-ended nine-stage ring. Unstarved cross-coupling inverters overpowered the
  starved edges, and couplers sharing the starving legs locked the ring.
- Each CCO stage is fed from the top node through its own rppd resistor, which flattens the ring's
  current-voltage curve and lowers the CCO gain.

### DAC array

The array is drawn by `layout/dac.py` from the kit's PCells, one PCell at a time, and written to
`build/layout/dac.gds` by `make layout`. It is a 9 × 5 grid of 5.6 µm × 16.8 µm tiles, 57.6 µm ×
95.0 µm in all. Each tile holds a unit source (w 6 µm, l 3 µm), its steering pair (w 2 µm, l
0.13 µm) below it, and a channel for the select lines below that. The 18 units fill the inner 7 × 3
tiles, inside a ring of dummy tiles, and three inner tiles are dummies too. Every dummy has all
four terminals on vdd. The positions of each half, and of the inner dummies, sum to zero about the
centre of the core, so both halves share one centroid.

| row | tiles |
| --- | --- |
| top | D D D D D D D D D |
| | D B9 B10 A0 D A1 A2 B11 D |
| | D A3 D B12 A4 B13 B14 A5 D |
| | D B15 A6 A7 B16 A8 D B17 D |
| bottom | D D D D D D D D D |

vbp runs on Metal3 over the source gates, and the four steering lines (a_one, b_zero, b_one,
a_zero) run on Metal3 over the steering pairs, ordered so that lines feeding the same output lie
side by side. Metal2 trunks take them down the right side to the eight line-swap switches (w 16 µm,
four fingers) below the grid. An n-well tap strip runs under each row's vdd rail, and a tap ring
surrounds the array. The select lines leave on Metal3 at the left edge, outp, outn, swap and
swap_b on Metal3 at the bottom left, vbp on its Metal2 trunk at the bottom right, and vdd is on the
tap ring.

![DAC array layout](doc/dac_layout.png)

`signoff run signoff/dac.toml` (a configuration of kind analog, in CI) checks the array alone. The
figures below are from `signoff run signoff/dac.toml` on branch bias, commit 31e578b, which ended
SIGNOFF PASS:

| check or row | result | limit |
| --- | --- | --- |
| DRC, the kit's KLayout deck | no violation | none |
| LVS, Magic and netgen | 66 devices and 42 ports match | match |
| extracted wiring capacitance (fF) | 498.8 | |
| unit current spread, standard deviation of the 18 units over their mean (%), five mismatch samples at tt | 0.24 to 0.43 | at most 1 (dac_matching) |
| the same at slow | 0.25 to 0.45 | at most 1 |
| the same at fast | 0.23 to 0.41 | at most 1 |
| planted fault, one steering switch drain left open | caught by LVS | caught |

The modulator's configuration still simulates the array's schematic, with estimated wire loads on
its select lines and outputs: with the extracted array in the loop the start-up run stopped twice
(Design failures). The matching bench holds only the extracted array and kit devices. vbp comes from
a diode-connected sg13_lv_pmos of the unit's size (w 6 µm, l 3 µm) that carries the bias bench's
Idac at the corner (7.73, 8.34 and 7.14 µA at tt, slow and fast), which gives vbp of 0.550, 0.373
and 0.742 V against the bias block's 0.550, 0.371 and 0.744 V in the bias bench. Each unit is
steered alone to outn, with both outputs at the corner's CCO top voltage (0.532, 0.603 and 0.446 V
at tt, slow and fast, the cco bench's vcco_v), in a DC sweep. The mean unit current is 7.70 to 7.76,
8.21 to 8.27 and 7.17 to 7.22 µA over the five samples at tt, slow and fast. The extracted select
lines carry 61 to 92 fF each, against the 10 fF that the schematic had estimated.

## Simulation

The loop bench (`benches/loop.tcl`) starts the whole modulator from a supply ramp with en low,
because the rings and the replica loop give no reliable operating point. A point is a set of
transients from power-up, with en rising in the first clock. Cycles count from en.

| run | input | length | windows |
| --- | --- | --- | --- |
| start-up (nominal points only) | +0.8 FS from power-up | 81 cycles | rings running over cycles 16 to 48; start-up window, sinc3 weight over cycles 48 to 80 |
| prefix | 0 from power-up | 30 cycles | none; the node voltages of its last time point are saved |
| +0.8 FS, zero, −0.8 FS | continue from the prefix's state and step to their level at cycle 30 | 45 cycles each | level, sinc3 weight over cycles 39 to 74; the zero run also gives the supply power over the same cycles |

The three level runs start when the prefix ends and run side by side. Each starts from an
operating point in which every node is held at the voltage that the prefix saved, so the devices'
internal nodes agree with that state, and the mismatch draws of a seeded point are the same in the
prefix and in its level runs. The end-of-range runs are counted from cycle 48 in every run, and the
start-up error is the start-up window's code less the +0.8 FS level. Seeded points have no start-up
run. A nominal point simulates 246 cycles and a seeded point 165, against 324 when each level run
powered up on its own.

The transients use trapezoidal integration with reltol 1e-4 and a 0.25 ns step ceiling. ngspice
can stop on a Newton failure at a kit flip-flop event ('Timestep too small'), which repeats at the
same settings but not at others, so a run that stops is made once more from its start with trtol 5.
Looser truncation tolerances stop far more often (trtol 20 met four distinct stops in about 570
simulated cycles). A cycle costs 40 to 51 CPU-s, so a point takes about an hour on four cores. At
this cost the nine points of the loop rows (tt, slow and fast nominal, and two seeds at each corner)
do not fit CI's 100 minutes, so CI runs the typical nominal point, and `make loop-corner` runs a
corner's nominal point and its mismatch samples outside CI. The Simulation cost document records
the step settings, their error against a 0.1 ns reference and the cost of a cycle.

## Documents

The doc folder holds three documents.

| document | contents |
| --- | --- |
| Design review | the faults found in the plan, their fixes and what covers each |
| Design failures | design failures met, with cause and fix |
| Simulation cost | step settings and CPU time of the whole-modulator transient |
