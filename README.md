# Marvix

Marvix is a second-order, purely VCO-based continuous-time delta-sigma modulator on IHP SG13G2
(sg13_lv devices, 1.2 V). It converts a ±0.4 V differential input about 0.6 V common mode at
16 MHz for a 250 kHz telemetry band. Two current-controlled oscillators (CCOs) form the first
integrator, a tri-state PFD compares their phases, and two switched ring oscillators (SROs) form
the second integrator and the quantizer. The PMOS NRZ feedback DAC is itself the bias of the CCOs:
its 18 units of Idac are steered between the two CCO top nodes, so the current that carries the
feedback also sets the CCO centre frequency. A constant-frequency bias sets Idac from a replica of
the CCO ring, so f0 follows R C and not the device corners.

This is the first transistor-level build. Every block is a schematic with first-cut sizes and the
whole modulator converts at the typical corner. The DAC array is not drawn yet, and the model and
the decimator do not exist yet. What is met and what is open is listed below and in
`signoff/pending`.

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
kit's device wrappers). The run that made each figure is named beside it.

@RESULTS@

## Running it

Two commands do the set-up and the work on a fresh machine, from the project's root:

| command | what it does |
| --- | --- |
| `make loop-typ` | the main job: builds the netlists and runs the whole modulator at typical (the start-up and three-level run, and the three 160-cycle level runs), printing the loop figures |
| `make test` | builds the netlists, runs the measurement tests and runs `signoff run` whole on each configuration in `signoff/`; this is what CI runs (`.ci/run`) |

`make step-study` runs the step-setting study of `doc/simulation_cost.rst`.

The project needs these tools of the machine image: ngspice 45 with the kit's OSDI models, xschem,
tclsh 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the project's sign-off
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
| dac | 18 PMOS units (w 6 µm, l 3 µm) with steering pairs, the line-swap switches and four dummies | 66 |
| bias | replica of the CCO ring at 1/20, rppd set resistor, OTA driving vbp with a 20 µm × 20 µm MIM filter, start-up leak, iref diode and the SRO cascode bias | 94 |

The whole modulator has 2,316 transistors.

### Changes against the architecture

- The chop no longer swaps the UP and DN drives between the SROs. SRO_A always takes UP and SRO_B
  DN, and the chop selects which sampler word steers each DAC half, at the same clock edge as the
  line swap. Swapping the drives moved the SROs' uncounted phase residues into the opposite role,
  which is an error that only the first integrator shapes. The complements for the steering pairs
  therefore come from the chop cell, after the selection, and no delayed phase is needed.
- The SRO is a single-ended nine-stage ring. Unstarved cross-coupling inverters overpowered the
  starved edges, and couplers sharing the starving legs locked the ring.
- Each CCO stage is fed through its own rppd resistor, which lowers the CCO gain to the loop budget.

## Simulation

The loop bench (`benches/loop.tcl`) runs the whole modulator in one transient per point from a
supply ramp with en low, because the rings and the replica loop give no reliable operating point.
en rises in the first clock with the input at +0.8 FS, the input steps to 0 at cycle 116 and to
−0.8 FS at cycle 162, and the run ends at cycle 208. Each level is read with a sinc3 weight (three
12-cycle boxcars) over a 36-cycle window, cycles 80 to 115, 126 to 161 and 172 to 207, and the
plain mean is printed beside it. The start-up window is cycles 48 to 80.

@LOOPCI@

`doc/simulation_cost.rst` records the step settings and the cost of a cycle.

## Documents

| document | contents |
| --- | --- |
| doc/design_review.rst | the faults found in the plan, their fixes and what covers each |
| doc/failures.rst | design failures met, with cause and fix |
| doc/simulation_cost.rst | step settings and CPU time of the whole-modulator transient |
