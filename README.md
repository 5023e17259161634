# Marvix

Marvix is a second-order, purely VCO-based continuous-time delta-sigma modulator on IHP SG13G2
(sg13_lv devices, 1.2 V). It converts a ±0.4 V differential input about 0.6 V common mode at
16 MHz for a 250 kHz telemetry band. Two current-controlled oscillators (CCOs) form the first
integrator, a tri-state PFD compares their phases, and two switched ring oscillators (SROs) form
the second integrator and the quantizer. The PMOS NRZ feedback DAC is itself the bias of the CCOs:
its 18 units of Idac are steered between the two CCO top nodes, so the current that carries the
feedback also sets the CCO centre frequency. A constant-frequency bias sets Idac from a replica of
the CCO ring, so f0 follows R C and not the device corners.

This is the first transistor-level build. The DAC array is drawn, checked in a configuration of
its own and simulated in the modulator from its extracted netlist; the other blocks are simulated
from their schematics. The whole modulator converts at the nine points that the loop rows name
(tt, slow and fast, each nominal and with two mismatch seeds), in CI. A real-number SystemVerilog
model, with figures from block simulations at each corner, carries the SNDR, SFDR and stability
rows, and a sinc3 decimator in SystemVerilog goes through the stock OpenROAD flow. What is met and
what is open is listed below and in `signoff/pending`.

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

All figures are from ngspice. The DAC array is simulated from its extracted netlist (capacitance
only) in every bench that holds it; the other blocks are schematics with estimated wire loads and
junction areas from the kit's device wrappers. The run that made each figure is named beside it.
The clean-clone .ci/runs of commits 1f4603a (5,425 s), 090b856 (5,284 s, with CI=true, HOME=/root
and standard input from /dev/null, other runs sharing the cores for part of it) and a33ec1f (4,512 s,
the same conditions, nothing else running), each SIGNOFF PASS dac and SIGNOFF OPEN marvix, printed
every figure of the tables that name the run of dfb94f4 again, the CPU times aside, except the PFD
rows and the bias loop's margin, whose benches changed at a33ec1f and whose figures name that run.

### Loop at every point

The loop bench at the nine points that the loop rows name, run by `signoff run
signoff/marvix.toml` in the clean-clone .ci/run of commit dfb94f4 (5,497 s of wall time with an empty HOME, SIGNOFF PASS dac, SIGNOFF FAIL marvix only because the flow bench failed, Running it). Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, −20 C,
resistors and capacitors at worst case) and fast (ff, 1.32 V, 85 C, best case); a seed is a
mismatch sample. Each level is read over 8 cycles (56 to 63 after en for zero, 64 to 71 for −0.8 FS, and 81 to 88
for +0.8 FS at a nominal point or 39 to 46 at a seeded one) with the CCO phase correction
(Simulation), and FS is the measured full-scale code,
(code(+0.8) − code(−0.8)) / 1.6, over the nominal full-scale code of 2.75. The start-up error is the
sinc3-weighted mean over cycles 48 to 80 of the start-up run less the +0.8 FS level. The
end-of-range run is the longest run of cycles from cycle 48 in which either sampler count is at or
above floor(18 fH / fs), with fH simulated by the bench at the same point. Remade segments are the
segments that stopped and were made again with the next setting.

| point | code +0.8 FS | code 0 | code −0.8 FS | span (FS) | offset (% FS) | bow (% FS) | gain error (%) | start-up error (% FS) | rings | end-of-range run (cycles) | remade segments |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt nominal | 2.1282 | -0.0060 | -2.1324 | 1.549 | -0.224 | 0.146 | -3.17 | -0.216 | 4 | 0 | 1 |
| tt seed 1 | 2.1761 | 0.0183 | -2.1136 | 1.560 | 0.683 | 0.483 | -2.50 | – | – | 0 | 0 |
| tt seed 2 | 2.1490 | 0.0196 | -2.1010 | 1.545 | 0.737 | 0.165 | -3.41 | – | – | 0 | 0 |
| slow nominal | 1.8072 | 0.0003 | -1.8149 | 1.317 | 0.011 | -0.181 | -17.68 | 0.054 | 4 | 0 | 0 |
| slow seed 1 | 1.8455 | 0.0113 | -1.7900 | 1.322 | 0.497 | 0.722 | -17.38 | – | – | 0 | 0 |
| slow seed 2 | 1.8208 | 0.0176 | -1.7840 | 1.311 | 0.781 | 0.034 | -18.07 | – | – | 0 | 0 |
| fast nominal | 2.5287 | 0.0002 | -2.5266 | 1.838 | 0.006 | 0.028 | 14.89 | 0.054 | 4 | 0 | 0 |
| fast seed 1 | 2.5954 | 0.0318 | -2.5140 | 1.858 | 0.996 | 0.279 | 16.12 | – | – | 0 | 0 |
| fast seed 2 | 2.5469 | 0.0292 | -2.4918 | 1.832 | 0.929 | -0.054 | 14.52 | – | – | 0 | 0 |

| row | limit | points |
| --- | --- | --- |
| function_typ | span 1.2 to 2.0 FS | tt nominal |
| function | span 0.8 to 3.2 FS | nominal, every corner |
| offset_typ, bow_typ | ±1% FS, with the extracted array | tt nominal |
| offset | ±2% FS | every point |
| bow | ±1.5% FS | every point |
| gain_error | reported | every point |
| startup_settle | ±2% FS | nominal, every corner |
| startup_rings | at least 4 | nominal, every corner |
| end_run | at most 8 cycles | every point |
| power | at most 250 µW | tt nominal |

Every figure above is within its row's limit at every point, and signoff judged every loop row at
every point that it names. The figures in the tables are the bench's own printed output at each
point, and every one of them equals that of the clean-clone .ci/run of commit ee9a618.

The fitted a1 (code per unit of CCO phase difference, from the same windows), the plain 8-cycle
means, the supply power over the zero level's window (iref included) and the SRO's fH with its end
count:

| point | fitted a1 (+0.8 / 0 / −0.8) | plain 8-cycle means (+0.8 / 0 / −0.8) | power (µW) | fH (MHz), end count |
| --- | --- | --- | --- | --- |
| tt nominal | 0.1103 / 0.1116 / 0.1112 | 2.0000 / 0.0000 / -2.2500 | 227.5 | 6.918, 7 |
| tt seed 1 | 0.1096 / 0.1106 / 0.1108 | 2.1250 / 0.1250 / -2.1250 | 228.0 | 7.272, 8 |
| tt seed 2 | 0.1103 / 0.1115 / 0.1116 | 2.5000 / 0.0000 / -2.2500 | 228.5 | 7.294, 8 |
| slow nominal | 0.1161 / 0.1167 / 0.1157 | 1.7500 / -0.1250 / -1.7500 | 206.0 | 6.654, 7 |
| slow seed 1 | 0.1157 / 0.1163 / 0.1158 | 1.7500 / 0.1250 / -1.7500 | 205.9 | 7.027, 7 |
| slow seed 2 | 0.1169 / 0.1170 / 0.1175 | 2.0000 / 0.1250 / -1.6250 | 205.1 | 6.943, 7 |
| fast nominal | 0.1046 / 0.1067 / 0.1064 | 2.6250 / 0.1250 / -2.5000 | 266.8 | 6.352, 7 |
| fast seed 1 | 0.1044 / 0.1053 / 0.1048 | 2.6250 / -0.1250 / -2.5000 | 267.4 | 6.624, 7 |
| fast seed 2 | 0.1066 / 0.1065 / 0.1060 | 2.5000 / -0.1250 / -2.3750 | 268.2 | 6.632, 7 |

CPU-s a cycle of each run, with its remade segments in brackets (user and system time of the ngspice
runs, stopped attempts included):

| point | start-up | +0.8 FS | zero | −0.8 FS |
| --- | --- | --- | --- | --- |
| tt nominal | 30.3 (0) | – | 33.2 (1) | 30.6 (0) |
| tt seed 1 | – | 32.6 (0) | 28.9 (0) | 28.5 (0) |
| tt seed 2 | – | 29.4 (0) | 30.0 (0) | 31.4 (0) |
| slow nominal | 30.1 (0) | – | 28.7 (0) | 30.3 (0) |
| slow seed 1 | – | 30.6 (0) | 30.2 (0) | 28.6 (0) |
| slow seed 2 | – | 29.2 (0) | 31.1 (0) | 29.9 (0) |
| fast nominal | 35.7 (0) | – | 35.6 (0) | 36.1 (0) |
| fast seed 1 | – | 37.0 (0) | 33.3 (0) | 34.1 (0) |
| fast seed 2 | – | 34.5 (0) | 35.0 (0) | 35.4 (0) |

The 160-cycle level runs of `make levels-typ` at commit ddc660f (one transient a DC level from
power-up, the extracted array, the loop bench's segmented setting, 31 to 35 CPU-s a cycle, no
segment remade) check the 8-cycle reading on transistor records. Each record was read over its
last 128 cycles and also, as the points read a level, in fifteen 8-cycle windows from cycle 40 on,
each with the phase correction fitted from six cycles before it:

| figure | +0.8 FS | 0 | −0.8 FS |
| --- | --- | --- | --- |
| sinc3 weight, cycles 32 to 159 | 2.1286 | −0.0009 | −2.1276 |
| plain mean, cycles 32 to 159 | 2.1328 | 0.0000 | −2.1250 |
| phase-corrected, cycles 32 to 159 | 2.1279 | −0.0002 | −2.1276 |
| 8-cycle phase-corrected windows, lowest and highest | 2.1256, 2.1323 | −0.0014, 0.0008 | −2.1311, −2.1226 |
| fitted DAC delay (periods), whole record | 0.070 | 0.076 | 0.071 |
| the same readings in the clean-clone .ci/run of ee9a618, tt nominal (8 cycles) | 2.1282 | −0.0060 | −2.1324 |

The largest difference of an 8-cycle window from the 128-cycle phase-corrected reading of the same
record is 0.186% FS (FS 2.660 codes), against the 0.33% FS bound that the estimate's tests hold on
phase-domain records, and the CI's 8-cycle readings of the same build lie within 0.22% FS of the
160-cycle ones. The fitted delays of all 48 windows lie between 0.067 and 0.078 of a period. Supply
power is not read in this mode, so signoff reports the loop's rows as not measured there and the
make target exits with an error after printing the figures.

### Blocks at every corner

Block benches (cco, sro, bias, pfd), run by `signoff run signoff/marvix.toml` in the clean-clone .ci/run of commit dfb94f4 (5,497 s of wall time with an empty HOME, SIGNOFF PASS dac, SIGNOFF FAIL marvix only because the flow bench failed, Running it), except the three PFD rows and the bias loop's phase margin, from the clean-clone .ci/run of commit a33ec1f (4,512 s, SIGNOFF PASS dac, SIGNOFF OPEN marvix). The
blocks that hold the DAC array take its extracted netlist. Corners as in the loop table.

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| CCO f0 (MHz) | 16.5 to 23.75 | 19.19 | 16.71 | 23.22 |
| Kcco Idac, one DAC unit (MHz) | 0.61 to 0.83 | 0.896 (unmet) | 0.931 (unmet) | 0.850 (unmet) |
| CCO top voltage (V) |  | 0.532 | 0.603 | 0.446 |
| SRO fL (MHz) | 0.5 to 1.5 | 1.233 | 1.132 | 1.284 |
| idle SRO count 18 fL / fs | 1.15 to 1.85 | 1.388 | 1.273 | 1.444 |
| SRO fH (MHz) | at most 7.11 | 6.915 | 6.652 | 6.350 |
| a2 = 18 (fH − fL) / fs | 4.62 to 8.58 | 6.39 | 6.21 | 5.70 |
| SRO low-level margin to the flip-flop threshold (V) | at least 0.1 | 0.594 | 0.542 | 0.646 |
| SRO tap spacing, worst deviation (%) | at most 10 | 18.97 (unmet) | 7.54 | 31.70 (unmet) |
| Idac (µA) | 5 to 10 | 7.73 | 8.34 | 7.14 |
| bias start-up from en to 1% (µs) | at most 1.875 | 0.63 | 1.53 | 0.48 |
| bias loop phase margin (deg) | at least 45 | 85.34 | 88.74 | 86.83 |
| PFD width error against phase, −49.4 to +49.4 ns (ps) | at most 25 | 16.28 | 10.89 | 14.76 |
| PFD pulse peak at zero phase (of vdd) | at least 0.9 | 1.006 | 1.001 | 0.918 |
| PFD output while en is low (mV) | at most 100 | 0.061 | 0.046 | 0.055 |

The PFD bench first runs the bias block, the extracted array at the balanced code and both CCOs to
find the ring's tap swing, its 20 to 80% edges, its period and the output stage's delay at the
corner. Its detector runs then drive the PFD through the CCO's own level shifter and output
inverter from sources shaped like those taps, with the leading input 1 ns after en, at a 0.1 ns
step ceiling: a 0.05 ns ceiling gave 7.3 ps of width error at tt against 16.3 ps, so the figures
err high (Design failures).

The SRO's low-current legs are the stronger retune, which holds the idle count 18 fL / fs within
1.15 to 1.85 at the three corners. At crossings of process, supply and temperature (`signoff sim`
with `--at`, on a branch, before the extracted array came back to the loop) it missed at the fast
process with a 1.08 V supply, because with fixed leg currents from iref the ring's frequency falls
steeply with the supply:

| crossing | fL (MHz) | fH (MHz) | 18 fL / fs |
| --- | --- | --- | --- |
| ff, 1.08 V, 85 C | 1.741 | 9.444 (unmet) | 1.96 (unmet) |
| ff, 1.08 V, −20 C | 2.001 | 9.936 (unmet) | 2.25 (unmet) |
| ss, 1.32 V, −20 C | 0.799 | 4.765 | 0.90 (unmet) |
| tt, 1.08 V, 27 C | 1.484 | 8.674 (unmet) | 1.67 |

The bias bench reads the replica loop's phase margin from its loop gain at vbp, the loop's only
node outside the block (Blackman): a unit ac current into vbp gives the closed-loop impedance Zcl, a
second .ac with the amplifier's inputs held gives the dead impedance Zd, and T = Zd / Zcl − 1. The
replica ring oscillates, and its only dc solution holds it still (rep 80 mV off at tt) or latched
(slow), so both .ac runs linearise the loop at the end of the 2.6 µs settling transient (optran).
Each .ac settles anew with its sources at their time-zero values, so the inputs are tracked until
10 ns before the end of the settling and then held by 10 S against their own samples, switched in
for the second run only; a plain 1 F on them held them at 0 V through the settling (Design
failures). A failed measure prints no figure. From `signoff sim signoff/marvix.toml bias` at each
corner at commit 4852b9f:

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| phase margin (deg) | 85.34 | 88.74 | 86.83 |
| unity-gain frequency (MHz) | 1.721 | 0.448 | 1.525 |
| loop gain at 1 kHz (dB) | 39.6 | 39.8 | 25.0 |
| Idac (µA) | 7.729 | 8.339 | 7.138 |
| settling to 1% (µs) | 0.631 | 1.535 | 0.482 |

At tt a transient with a 20 nA, 1.5 MHz current into vbp gave a closed-loop impedance 11% larger and
8 degrees later than the .ac (a margin of about 84 degrees), and ending the settling 12.5 or 25 ns
later moved the margin to 77.9 and 83.7 degrees, so the snapshot of the oscillating replica moves
the margin by a few degrees. At slow the amplifier has little headroom: the replica top (0.62 V)
and the set node (0.66 V) put the PMOS pair's tail within 20 mV of the 1.08 V supply, the loop holds
a 39 mV error between its inputs, it can source less than 0.1 µA into vbp, and its dc solution is
the latched state. This is listed as open (bias_headroom).

### Noise at every corner

Bench noise, run by `signoff run signoff/marvix.toml` in the clean-clone .ci/run of commit dfb94f4 (5,497 s, which ended SIGNOFF FAIL only because the flow bench's make took CI's job server; Running it). These figures are estimates:
.noise at operating points taken from the end of a transient (the rings have no DC solution),
integrated from 0.995 Hz to 250 kHz (a decade sweep stops at its last grid point below its stop,
so the sweep starts where its grid meets 250 kHz) and referred to the differential input, plus the
CCO phase diffusion from the ring formula of "Phase Noise and Jitter in CMOS Ring Oscillators"
(Abidi) with each ring's own simulated power, swing V and f0, and an excess factor
C = (8/3 eta)(V/Vchar) with eta = 1.

Vchar = 2 (ID/gm) / gamma is taken from the ring's own inverter NMOS (w 19.2 µm, l 0.5 µm, six
fingers) at half the swing, gate and drain at V/2: ID and gm from a pair of such devices whose
gates are 5 mV apart, ramped slowly through V/2 in the bench's first transient, and gamma from the
device's white drain current noise in .noise, S = 4 k T gamma gm, which takes every source of the
device other than flicker (the gate-induced noise that reaches the drain included). The ring's
PMOS (w 38.4 µm, l 0.5 µm, source and bulk at V, gate and drain at V/2) is read the same way and
printed beside it. At V/2 it lies in weak inversion, and its gamma of about 1.08 puts its Vchar
below 4kT/q; averaged with the NMOS as 1/Vchar, since the NMOS times the falling edges and the
PMOS the rising ones, it would raise the CCO term by about a quarter (the row "CCO, both devices"
below, not in the noise row). The ring's PMOS bulk sits on the top node, a few tens of millivolts
above its source, which the device run leaves out.

The CCO's frequency noise is referred to the input through Kring / (Rin + Rsource + r_ring),
where r_ring = dVcco/dI is the ring's own slope, measured between the two CCOs of a one-unit step.
The noise row's figure is the total at the balanced code (zero input), where the bias noise
cancels. The bias noise at an unbalanced code (DP 5, DM 3, code 2) is a gain noise: it is taken
as the power average of .noise at eight operating points spread over one replica period, since one
snapshot of the oscillating replica moves it by more than the figure itself, and scaled to the rms
code of the −3 dBFS tone (half the full-scale code). The noise_reference row counts its thermal
and flicker parts from 1 Hz; the part of the flicker within the tone's own spectral lobe would
read as signal, so the row errs high. The same estimate from the even and from the odd phases
alone gives the repeat ratio. Figures are in µVrms.

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| ring NMOS ID/gm at V/2 (mV) |  | 40.1 | 26.9 | 58.6 |
| ring NMOS gamma |  | 0.643 | 0.570 | 0.699 |
| ring NMOS Vchar = 2 (ID/gm) / gamma (mV), taken |  | 124.8 | 94.3 | 167.4 |
| ring PMOS ID/gm, gamma, Vchar (mV) |  | 30.8, 1.081, 57.0 | 24.8, 1.044, 47.5 | 41.7, 1.156, 72.1 |
| Vchar of both devices, as 1/Vchar averaged (mV) |  | 78.3 | 63.2 | 100.8 |
| excess factor C |  | 11.7 | 17.4 | 7.3 |
| ring slope r_ring (kohm) |  | 1.84 | 1.87 | 1.80 |
| CCO phase diffusion, both rings |  | 55.0 | 59.5 | 55.1 |
| CCO, both devices (not in the noise row) |  | 69.5 | 72.8 | 71.0 |
| Rin thermal |  | 8.9 | 8.6 | 9.3 |
| DAC units, thermal |  | 22.6 | 24.0 | 21.1 |
| bias at the balanced code |  | 0.007 | 0.057 | 0.219 |
| noise row: thermal total at the balanced code | at most 60 | 60.16 (unmet) | 64.74 (unmet) | 59.73 |
| DAC units, flicker, static at the balanced code (not in the noise row) |  | 50.5 | 58.0 | 43.3 |
| full-scale code, rms code of the −3 dBFS tone |  | 2.656, 1.328 | 2.299, 1.149 | 3.153, 1.577 |
| bias thermal at the tone's rms code |  | 29.2 | 55.0 | 49.5 |
| bias flicker at the tone's rms code |  | 53.7 | 239.0 | 95.6 |
| noise_reference row: both, as root sum of squares | at most 15 | 61.15 (unmet) | 245.3 (unmet) | 107.6 (unmet) |
| spread of the eight operating points (largest over smallest), repeat ratio |  | 1.79, 1.01 | 5.47, 1.34 | 15.3, 2.46 |

The noise row is not met at tt and slow. The ring runs near threshold (Vcco about 0.53 V against a
threshold of about 0.25 V at tt), so its excess factor is well above the budget's 7, and the
replica bias passes its own thermal and flicker noise to every unit inside the band. With the ring
NMOS's own Vchar the CCO term fell from 74.1, 76.4 and 56.7 µVrms (the clamped estimate of the
clean-clone .ci/run of ee9a618) to 55.0, 59.5 and 55.1. The noise_reference row now counts the bias
flicker, which is the larger part at every corner; at slow and fast the eight operating points
spread widely and the estimate repeats poorly (ratios 1.34 and 2.46), so those two figures are
rough.

### Noise and SNDR budget

The noise bench's terms above and the model bench's own reading of each term at every nominal
point, from the same run. The model reads a term's level with that term alone at four times its
rms, over the noiseless run with equal units, scaled back, because at its own level the spread of
the quantization noise between equally valid runs (about 0.3 dB of SNDR) hides the smaller terms.
Its cost in SNDR is the drop from the run with that term off to the run with every term on, read
from one run each, so costs under about 0.3 dB are within that spread. The DAC unit mismatch is
read at its own size at every point (nominal points have the extracted array's systematic errors
only), and the unit flicker through the rotation and the chop only in the model. Every figure is an
estimate; the model's are model figures.

Input-referred µVrms in 250 kHz, and the SNDR cost in dB (model only), in the clean-clone .ci/run of commit dfb94f4 (5,497 s, which ended SIGNOFF FAIL only because the flow bench's make took CI's job server; Running it):

| term | noise bench tt / slow / fast | model tt / slow / fast | SNDR cost tt / slow / fast |
| --- | --- | --- | --- |
| CCO_P phase diffusion | 38.9 / 42.1 / 38.9 | 39.2 / 41.9 / 38.5 | 0.62 / 0.94 / 0.21 |
| CCO_N phase diffusion | 38.9 / 42.1 / 38.9 | 38.7 / 41.3 / 38.4 | 0.72 / 0.67 / 0.14 |
| Rin thermal | 8.9 / 8.6 / 9.3 | – | – |
| DAC units, thermal | 22.6 / 24.0 / 21.1 | – | – |
| Rin and DAC thermal | – | 24.0 / 25.0 / 22.5 | 0.46 / 0.44 / 0.04 |
| DAC unit flicker (noise bench: static at the balanced code; model: through the rotation and the chop) | 50.5 / 58.0 / 43.3 | 7.5 / 8.5 / 7.4 | −0.03 / 0.41 / −0.11 |
| bias thermal at the tone's rms code, a gain noise | 29.2 / 55.0 / 49.5 | 29.8 / 33.8 / 65.6 | 0.20 / 0.64 / 0.82 |
| bias flicker at the tone's rms code, a gain noise | 53.7 / 239.0 / 95.6 | 38.1 / 44.7 / 94.8 | 0.64 / 0.98 / 2.29 |
| DAC unit mismatch with the word swap, nominal | – | 0.0 / 0.0 / 18.6 | 0.04 / 0.00 / 0.00 |
| DAC unit mismatch with the word swap, seeds 1 to 3 | – | 60.2, 20.9, 32.9 / 72.9, 36.0, 41.0 / 46.6, 18.9, 33.2 | 1.21, 0.34, 0.46 / 0.42, 0.50, 0.38 / 1.03, 0.26, 0.10 |
| quantization, noiseless model with equal units | – | 76.2 / 68.5 / 71.2 | – |
| every term on | – | 107.8 / 111.1 / 145.5 | SNDR 65.38 / 65.12 / 62.77 dB |

The quantization noise is the largest single term at every corner, then the CCO phase diffusion
(the two rings together 55 to 59 µVrms) and, at fast, the bias flicker. The model's bias terms come
from one pre-run end, the noise bench's from the power average of eight, so they differ most where
the eight spread most (slow and fast). SNDR 68 dB with the −3 dBFS tone (0.2 V rms) allows 80 µVrms
in all, and the quantization noise alone takes 68.5 to 76.2 of it, so the loop comes first: with
the plan's targets (Kcco Idac 0.72 MHz a unit, fL 1.2 MHz, a full-scale code of 3.2) a
phase-domain loop model gave about 70.6 dB of SQNR in the review of the model build (not run
here), which leaves about 48 µVrms for every other term,
the gain noise at the tone included.

## Running it

Two commands do the set-up and the work on a fresh machine, from the project's root:

| command | what it does |
| --- | --- |
| `make loop-typ` | the main job: builds the netlists and the DAC layout and runs the loop bench at the typical nominal point as CI does (the 89-cycle start-up run, with the zero and −0.8 FS level runs branched from it, on up to three cores, about an hour), printing the loop figures |
| `make test` | builds the netlists and the DAC layout, runs the measurement tests and then `signoff run` whole on each configuration in `signoff/`, side by side, and prints the failing items that are not on the pending list last; this is what CI runs (`.ci/run`), with the loop bench at all nine points (4,512 s, 75 minutes, of wall time on the 8 cores of this machine in the clean-clone .ci/run of commit a33ec1f, with CI=true, HOME=/root and standard input from /dev/null: 288 measurement tests passed and one listed miss, SIGNOFF PASS dac, SIGNOFF OPEN marvix with 28 of 36 spec items and 3 of 3 faults passed; the project's CI of commit 090b856 lost the flow bench's rows for a reason not seen, and a clean-clone run of that commit here was green in 5,284 s, Design failures) |

Other targets run one part:

| command | what it does |
| --- | --- |
| `make chop-bench` | runs the chop cell's own bench at tt in `build/chop/` (its phase against the clock, every word-select output in every cycle, delays and edges into the DAC's gates), outside CI |
| `make chop-sources` | writes `xschem/chop.sch` and `benches/chop.sp` again from their generators, `xschem/chop.py` and `benches/chop_bench.py` |
| `make model` | builds the model's driver with Verilator into `build/model/` |
| `make model-typ` | runs the model bench at tt and its three mismatch samples (`signoff sim`) |
| `make logic` | runs the decimator's testbench and reset test, at RTL and at gate level (`make logic-bench` and `make reset-test` run one each) |
| `make flow` | takes the decimator through the stock OpenROAD flow into `build/flow/` |
| `make datasheet RUN=build/signoff RUN_NAME=COMMIT` | writes the datasheet's result tables from a signoff run's `spec/table.md` and `spec/values.csv` |
| `make plot-data PLOT_PARAMETERS=FILE PLOT_DATA=FOLDER` | runs the model with a model bench's parameter file for the datasheet's curves: the −3 dBFS tone, SNDR at 12 levels and the DC transfer at 19 levels |
| `make plots PLOT_DATA=FOLDER PLOT_LOOP=FOLDER` | draws the datasheet's curves from those files and a loop point's codes (needs gnuplot) |

`make loop-corner CORNER=slow SAMPLES=2` runs one corner's nominal point and its two mismatch
samples as CI runs them, `make levels-typ` runs the three 160-cycle level runs at typical (one
transient a level from power-up, read over the last 128 cycles), and `make step-study` runs the
segmented setting against one unsegmented run, as described in Simulation cost. The last two go
through `build/long.toml`, which the Makefile writes: the project's configuration with three times
its time-outs. `make layout` draws the DAC array into `build/layout/` and `make layout-png` renders
its picture.

The project needs these tools of the machine image: ngspice 45 with the kit's OSDI models, xschem,
tclsh 8.6, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module in
`$PYTHON_EXE` for the layout, Verilator for the model, Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` for the decimator, and gnuplot for `make plots`. It also needs `signoff`, the project's sign-off
command, which judges every row of the specification from the project's benches. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. `.ci/run` installs the Debian packages that it uses (make, tcl, tcllib, time and Icarus
Verilog) when they are missing.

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
| pfd | two precharged edge latches, each with its output inverter, and one reset gate that also holds the outputs low while en is low | 22 |
| sro | nine single-ended stages, each starved on both edges by its own legs (cascoded NMOS from vbn and vbc, PMOS from an inner mirror), I_L always on and I_H switched by ctl | 95 |
| sampler | nine sample and nine delay sg13g2_dfrbpq_1 and nine sg13g2_xor2_1 | 670 |
| chop | divide-by-32 ripple counter of static transmission-gate flip-flops retimed to the clock, and the word select (a transmission-gate pair and two inverters per output) that gives each DAC half its word and complement; the schematic is generated by `xschem/chop.py` | 276 |
| dac | 18 PMOS units (w 6 µm, l 3 µm) with steering pairs, the line-swap switches and dummies; drawn (DAC array below) | 66 |
| bias | replica of the CCO ring at 1/20, rppd set resistor, OTA driving vbp with a 20 µm × 20 µm MIM filter, start-up leak, iref diode and the SRO cascode bias | 94 |

The whole modulator has 2,152 transistors (2,253 in the loop bench, with the extracted array's
dummies).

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
figures below are from `signoff run signoff/dac.toml` in the clean-clone .ci/run of commit a7a4a02,
which ended SIGNOFF PASS:

| check or row | result | limit |
| --- | --- | --- |
| DRC, the kit's KLayout deck | no violation | none |
| LVS, Magic and netgen | 66 devices and 42 ports match | match |
| extracted wiring capacitance (fF) | 498.8 | |
| unit current spread, standard deviation of the 18 units over their mean (%), five mismatch samples at tt | 0.24 to 0.43 | at most 1 (dac_matching) |
| the same at slow | 0.25 to 0.45 | at most 1 |
| the same at fast | 0.23 to 0.41 | at most 1 |
| planted fault, one steering switch drain left open | caught by LVS | caught |

The modulator's configuration simulates the array from its extracted netlist (the array's layout key
in `signoff/marvix.toml`), so the loop's offset and bow, and every other bench that holds the array,
see the drawn array's wiring. The matching bench holds only the extracted array and kit devices. vbp comes from
a diode-connected sg13_lv_pmos of the unit's size (w 6 µm, l 3 µm) that carries the bias bench's
Idac at the corner (7.73, 8.34 and 7.14 µA at tt, slow and fast), which gives vbp of 0.550, 0.373
and 0.742 V against the bias block's 0.550, 0.371 and 0.744 V in the bias bench. Each unit is
steered alone to outn, with both outputs at the corner's CCO top voltage (0.532, 0.603 and 0.446 V
at tt, slow and fast, the cco bench's vcco_v), in a DC sweep. In `signoff run signoff/dac.toml` on
branch bias, commit 31e578b, the mean unit current was 7.70 to 7.76, 8.21 to 8.27 and 7.17 to 7.22 µA
over the five samples at tt, slow and fast (the vbp figures above are from the same run and the
bias bench of that branch). The extracted select lines carry 61 to 92 fF each, against the 10 fF
that the schematic had estimated.

## Decimator

The decimator (`rtl/marvix_decimator.sv`) forms the code y = DP − DM of each clock from the
modulator's words and filters it with a sinc3 decimate-by-8 filter, from 16 MS/s to 2 MS/s. The
words are registered at the input and their ones are counted. Three integrators run at 16 MS/s and
three combs at 2 MS/s. The gain is 512, so the full-scale code of ±9 gives ±4,608. Every
accumulator is 14 bits wide: the integrators wrap modulo 2^14, and the combs recover the exact word
because it never exceeds ±8,191.

| port | direction | width | description |
| --- | --- | --- | --- |
| clk | in | 1 | 16 MHz modulator clock; every register samples on its rising edge |
| rst_n | in | 1 | active-low reset, asserted asynchronously; it must be released away from a rising edge of clk |
| a | in | 9 | sampler word of half A, changing just after a rising edge |
| b | in | 9 | sampler word of half B |
| chop | in | 1 | chop phase of the cycle in which a and b were counted; when it is high, a is the DM word |
| code | out | 14 | two's complement sinc3 sum of y, −4,608 to +4,608 |
| valid | out | 1 | high for one clock after each new code |

Sample n is the set of a, b and chop registered at the nth rising edge after reset is released,
counting from 0. Samples before that count as zero.

| quantity | value |
| --- | --- |
| valid | after rising edges 7, 15, 23 and so on (every 8 clocks, 2 MS/s) |
| word m | the sum over j = 0 to 21 of h_j · y(8m + 3 − j), where h holds the coefficients of (1 + z⁻¹ + … + z⁻⁷)³ |
| newest sample in a word | the one registered 4 edges before valid rises |
| pipeline plus filter delay | 4 clocks plus 10.5 samples |

The testbench (`benches/logic_tb.sv`) drives the decimator from the model and from directed words,
and compares every word with a plain integer sinc3 that it computes from y. It also counts strobes
that come early, late or not at all.

| stimulus | samples |
| --- | --- |
| model, −3 dBFS tone at 20 kHz | 1,600 |
| model, +0.32, 0 and −0.32 V | 3 × 400 |
| y = +9, then y = −9, chop toggling every 16 clocks | 4,000 + 4,000 |
| ±9 swings of 4 to 60 samples | 288 |
| random words and random chop | 2,000 |

The reset test (`benches/reset_tb.sv`) asserts reset between clock edges with unknown inputs, and
again in the middle of a run, and counts every unknown output bit at both clock edges from the
first assertion on. Both benches run on the RTL and on a Yosys netlist of the kit's cells, in
Icarus Verilog (`iverilog -g2012`), because its four-state values carry an unknown from a register
without reset to the outputs, where the reset test sees it; Verilator's two-state values would turn
it into 0 or 1. The gate-level runs use a copy of the kit's cell models without their specify
blocks, which Icarus cannot read.

`benches/flow.tcl` (`make flow`) takes the decimator through the stock OpenROAD-flow-scripts for
ihp-sg13g2 at 62.5 ns in `build/flow/`, on one thread, with the slow and fast Liberty corners and a
5% derate. A flow that stops is run once more from clean folders (flow_runs says how many ran),
and one that stops twice fails the bench with the end of its log (`tests/flow.test` gives it a missing
flow, in its own folder through MARVIX_FLOW_WORK, and expects that failure). In `signoff sim` runs of the
logic and flow benches on the decimator's branch (commit 7d0b3b5) the figures were:

| figure | slow | fast |
| --- | --- | --- |
| setup slack (ns) | 45.478 | 46.548 |
| hold slack (ns) | 0.353 | 0.098 |

Detailed routing ended with 0 violations. The design has 1,074 cells (fill cells not counted) on
16,596 µm², and the flow takes about 140 CPU-s. The logic bench found 0 mismatched words in 1,640
at RTL and at gate level, and the reset test 0 unknown outputs in 611 checks.

## Simulation

The loop bench (`benches/loop.tcl`) starts the whole modulator from a supply ramp with en low,
because the rings and the replica loop give no reliable operating point. A point is a set of
transients, with en rising in the first clock. Cycles count from en.

| run | points | input | length | windows |
| --- | --- | --- | --- | --- |
| start-up | nominal | +0.8 FS from power-up | 89 cycles | rings running over cycles 16 to 48; start-up window, sinc3 weight over cycles 48 to 80; +0.8 FS level over cycles 81 to 88 |
| +0.8 FS | seeded | +0.8 FS from power-up | 48 cycles | +0.8 FS level over cycles 39 to 46 (the phase at the edge after it must lie in the run, which ends a quarter period into cycle 48) |
| zero | all | continues from the first run's state at cycle 48, steps to 0 there | 16 cycles | level over cycles 56 to 63; supply power over the same window |
| −0.8 FS | all | continues from the zero run's state at cycle 56, steps there | 16 cycles | level over cycles 64 to 71 |

A seeded point reads +0.8 FS from power-up over cycles 39 to 46. On the start-up runs of the
clean-clone .ci/run of commit 2511b63 the same 8-cycle reading there gave 2.1283, 1.8084 and
2.5270 codes at tt, slow and fast against 2.1306, 1.8091 and 2.5264 over cycles 81 to 96, within
0.1% FS. A level settles for 8 cycles after its step and is read over 8. The reading is the mean code over
the window corrected by the change of the CCO phase difference across it: the phase difference at
each clock edge comes from the crossings of all 18 taps of each ring, a least-squares fit of its
steps against the codes that the DAC applied gives a1 and the phase-to-code delay, and the level is
(the sum of the codes weighted as the DAC applied them, plus the change of phase) over a1 and the
window's length. The measurement tests run it on records from a phase-domain model of the loop
with a known answer (a1 at its nominal 0.09 and 10% to either side, uneven taps, steps up and down
between unequal levels): its largest error there is 0.084% FS against a 0.33% FS bound, where the
plain 8-cycle mean is off by up to 6.4% FS (`tclsh tests/run.tcl`, which prints both figures). On
the transistor records of `make levels-typ` it stays within 0.186% FS of the 128-cycle reading
(Loop at every point). A fitted DAC delay outside −0.05 to 0.5 of a period fails the level, since a
phase list one edge off still fits, with a delay near a whole period, and a missing, short or
garbled tap record fails the bench. The start-up window keeps the sinc3 weight that the startup_settle row names, and the
plain mean of each window is printed beside it.

Every transient runs in segments of 8 cycles (4 at the fast corner, which stops every few cycles, so that a remade segment repeats less), each continuing from the node state that the one before
it saved, and a segment that stops on a Newton failure ('Timestep too small') is remade from the
same state with the next setting of a fixed list, all at reltol 1e-4 with KLU: trtol 20, then 18,
then the default, then 1. A segment that stops at all four fails the point. The first 16 cycles
after power-up, and every run at the fast corner, run at a 0.15 ns step ceiling, the rest at 0.25 ns. Within a point the runs go side
by side, but every ngspice run of the bench first takes one of as many slots as the machine has
cores (`nproc`, or MARVIX_SLOTS), shared by all points through files in build/slots
(tcl/slots.tcl, tested in tests/slots.test), so that the loop's transients together never
outnumber the cores. A waiting run takes a free slot only while fewer runs of a higher
priority wait than slots are free; its priority is the cycles left in it and in the longest run
that continues from it, so the start-up runs go first. signoff starts the ninth point, and the
other benches, only when a point has ended, so the points of seed 1 lead every other point and end
early. The Simulation cost document gives the settings, the reference comparison and the cost of
a cycle.

## Real-number model

The model (`model/`) is SystemVerilog with one block a file, under the top module `marvix_model`.
It runs the loop event by event within each clock period: from one rising clock edge to the next it
advances every phase to the next tap of either CCO, the DAC update or a node solve (every eighth of
a period while vin moves), so the PFD and SRO switching times are exact. At the rising edge it
samples the SROs, forms the XOR words, steps the chop and loads the DAC for its update after the
delay.

| block | file | behaviour |
| --- | --- | --- |
| CCO | `cco.sv` | phase in CCO cycles, integrating f(I) of the top current I; I = Idac + (v_side − Vtop(I)) / (Rin + Rsource), solved by Newton at each node solve, with f(I) and Vtop(I) cubics fitted to the characterised ring, so the ring's own slope r_ring is carried; a tap is an integer crossing of the phase |
| PFD | `pfd.sv` | tri-state: a tap of CCO_P sets UP or clears DN, a tap of CCO_N sets DN or clears UP |
| SRO | `sro.sv` | phase in SRO cycles at fL, or fH while its PFD output is high; stage k toggles at crossings k − 1 and k + 8 of the 18 characterised crossing phases of a period |
| sampler | `sampler.sv` | nine stage levels sampled at the rising edge, XOR with the previous sample |
| chop | `chop.sv` | divide-by-32, so the line swap toggles every 16 clocks; half A takes the SRO_A word while swap is low and the SRO_B word while it is high |
| DAC | `dac.sv` | 18 unit currents; with swap low a unit of half A whose bit is 1 feeds CCO_N and a unit of half B whose bit is 1 feeds CCO_P, and the lines are exchanged while swap is high; the words and the swap apply together, after the delay that the characterisation measures from the clock edge through a sampler, the word select and a steering pair (0.0133 period, 0.83 ns, in a `signoff sim` of the model bench at tt on the delay deck's branch), or half a clock after the edge in the stability cases |
| flicker | `flicker.sv` | a 1/f^alpha sequence from first-order low-pass sections, two a decade from 1 Hz to fs/2, each driven by its own white stream and started in its steady state |
| noise | `noise_source.sv` | xorshift64* with Box-Muller, one independent stream a channel, seeded by `+seed=N` |

The ports are `clk`, `en`, `vin` (the differential input in volts, read at each rising edge and
interpolated linearly between edges), `a[8:0]`, `b[8:0]` and `chop`, which change just after the
rising edge as the circuit's do. Every figure comes from a parameter file named by
`+params=PATH`, one name and value a line, and `+cco_gain`, `+sro_gain` and `+delay_periods`
override the file for the stability cases. Each noise term has a factor on its rms (`+cco_p_noise`,
`+cco_n_noise`, `+input_noise`, `+gain_thermal_noise`, `+gain_flicker_noise`,
`+unit_flicker_noise`, default 1), and `+equal_units=1` sets every DAC unit to the mean of the 18.
Every stream draws each clock whatever its factor, so turning one term off leaves the others'
sequences as they were. The noise terms are:

| term | model | source |
| --- | --- | --- |
| CCO phase diffusion | white frequency noise of each ring, held for a clock, a random walk of the phase | ring formula of "Phase Noise and Jitter in CMOS Ring Oscillators" (Abidi) with each ring's simulated current, top voltage, tap swing and frequency, and Vchar of the ring's own NMOS at half its swing (Noise at every corner) |
| Rin and DAC thermal noise | input voltage noise, white up to fs / 2 | .noise of rin and the DAC array at the balanced code, both tops held at the rings' voltage, so the noise reaches the ring through Rin and the source as the input does |
| bias (vbp) thermal noise | relative error of every unit, held for a clock | .noise of vbp on the bias block loaded by the array, thermal part, times the unit's gm/Id |
| bias (vbp) flicker | relative error of every unit, a 1/f^alpha sequence | K and alpha fitted to the vbp .noise density where the flicker part is at least the thermal part, times the unit's gm/Id |
| DAC unit flicker | each unit's own 1/f^alpha current, which rides with the unit through the rotation and the chop | K and alpha fitted to the drain-current .noise density of unit 0 of the extracted array at its operating point; the same K serves every unit |

`benches/model.tcl` (the model bench) characterises the blocks at its corner and mismatch sample
with the procs of `tcl/characterise.tcl`, writes the parameter file and runs the model, built by
`make model` into `build/model/`. Its decks hold signoff's header and netlist, so the DAC array is
the extracted one.

| deck | circuit | figures | CPU-s at tt and its seeds |
| --- | --- | --- | --- |
| bias | bias block with the array as its load, 2.2 µs transient, then .noise after a 2.2 µs pre-run | vbp, vbn, vbc, vbp noise | 38 to 40 |
| cco | both rings, each fed by nine DAC units with their switches and by Rin from a side voltage stepped over 0.2, 0.4, 0.6, 0.8 and 1.0 V, vbp held | f, Vtop and current at five levels a ring, Rin, tap swing | 28 to 36 |
| devices | the ring's NMOS and PMOS at half of each ring's swing, .op and .noise over 9.9 to 10.1 MHz | ID/gm, gamma and Vchar of each device | 0.2 |
| sro | both SROs with a flip-flop on every tap, vbn and vbc held, at fH and then at fL, 2.35 µs | fL, fH and the 18 crossings of a period of each ring at the flip-flop's D threshold | 95 to 104 |
| dac | the array, both outputs at the rings' top voltage, vbp held | the 18 unit currents, gm/Id | 0.6 |
| thermal | rin and the array at the balanced code | Rin and DAC noise in 250 kHz | 0.6 |
| unit | unit 0 of the array steered alone to outn, .noise of its drain current | the unit's flicker K and alpha | 0.5 |
| dac_delay | the clock (0.5 ns edges through 50 Ω) through sampler A, the chop's word select and the array's steering pair, the CCO top held | the delay from the clock edge to the half-way point of unit 0's current, both edges | 30 |

In each SRO window every tap's first rising and falling crossing is taken, which spans one period
wherever the ring stands when the window opens, and the earliest crossing's next one of the same
edge gives the period, so a window lasts a little over one period and both rings fit in 2.35 µs. The
model takes the mean of each crossing's phase at fL and at fH. The noise bench
averages the vbp noise over eight pre-run ends, at about 1,000 CPU-s a corner; the model bench
takes one, so its gain noise moves with the instant at which the pre-run ends.

The model then runs a -3 dBFS tone at 20.20 kHz (bin 331 of 262,144 samples, coherent) for SNDR and
SFDR (`spectrum::analyse`), the budget runs of the same tone (Noise and SNDR budget), a −60 dBFS
tone at the same bin for DR, the three DC levels (65,536 clocks each) for the
long-run mean codes, and 18 stability cases of 8,192 clocks, CCO and SRO gains each at 0.7, 1.0 and
1.3 with half a clock of DAC delay, at -0.8 and +0.8 FS. Each record follows 512 settling clocks.
DR is the power of a full-scale sine over the in-band noise and distortion at -60 dBFS, so it is
that tone's SNDR plus 60 dB. The stability figure is the largest CCO phase difference, in CCO
cycles, over the cases; the seeded points run them too. A failed deck, a missing or failed
measure, a missing model binary or a short or garbled model record fails the bench.

The spectrum is taken with a 7-term Blackman-Harris window, and a tone or spur is the power of its
15-bin lobe. A lobe counts as a spur only when, after the median of the lobes beside it (in pairs
at equal distances, scaled along the noise's slope) is taken out, at least three times that floor
is left: a 15-bin lobe of noise behaves like a sum of about 4.4 independent terms and passes four
times its median about once in 3,300 lobes. The SFDR is the signal over the larger of the largest
spur and four times the highest floor in the band, the largest spur that could go unfound, so it
never reads above what a spur hidden in the noise would give; sfdr_bound says when that limit set
it, and spur_found whether any lobe counted as a spur. The 262,144-sample record puts a lobe of
noise alone 6 dB lower against the signal than 65,536 samples did; averaging several seeds' spectra
would only steady it. The procedure's tests in `tests/spectrum.test` keep one listed miss: at its
seed, a chance lobe of shaped noise stands 3.35 times its floor, 41 dB under the limit, and is
reported as a spur, though the SFDR is the limit's.

Figures of the model bench at every point, from the schematic blocks and the extracted DAC array,
in the clean-clone .ci/run of commit dfb94f4 (CPU-s with the loop's transients on the other cores).
"(bound)" marks an SFDR set by the band's highest noise floor, with no lobe standing out as a spur;
SQNR is the noiseless run with equal units (Noise and SNDR budget), and mismatch is the DAC unit
mismatch term with its SNDR cost:

| point | SNDR (dB) | SFDR (dB) | DR (dB) | SQNR (dB) | largest PFD phase (cycles) | code −0.8 / 0 / +0.8 FS | mismatch (µVrms, dB) | CPU-s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt nominal | 65.38 | 80.71 (bound) | 69.32 | 68.39 | 730.2 | -2.11746 / -0.00003 / 2.11743 | 0.0, 0.04 | 338 |
| tt seed 1 | 64.11 | 79.60 (bound) | 67.72 | 67.98 | 935.2 | -2.07318 / 0.01489 / 2.10271 | 60.2, 1.21 | 289 |
| tt seed 2 | 64.48 | 76.74 | 67.35 | 67.33 | 710.9 | -2.12895 / -0.01268 / 2.10364 | 20.9, 0.34 | 294 |
| tt seed 3 | 64.83 | 80.65 (bound) | 69.22 | 68.60 | 734.8 | -2.16771 / -0.03627 / 2.09532 | 32.9, 0.46 | 287 |
| slow nominal | 65.12 | 80.75 (bound) | 70.35 | 69.32 | 694.1 | -1.79828 / -0.00002 / 1.79828 | 0.0, 0.00 | 328 |
| slow seed 1 | 59.20 | 73.43 (bound) | 66.76 | 67.90 | 853.5 | -1.74301 / 0.00961 / 1.76224 | 72.9, 0.42 | 281 |
| slow seed 2 | 63.89 | 78.57 (bound) | 68.11 | 67.32 | 723.7 | -1.78464 / -0.01186 / 1.76086 | 36.0, 0.50 | 268 |
| slow seed 3 | 64.85 | 79.16 (bound) | 69.09 | 68.67 | 642.4 | -1.83832 / -0.02968 / 1.77908 | 41.0, 0.38 | 257 |
| fast nominal | 62.77 | 77.55 | 69.95 | 68.98 | 0.9964 | -2.51732 / -0.00002 / 2.51732 | 18.6, -0.00 | 355 |
| fast seed 1 | 64.80 | 78.58 | 69.22 | 68.77 | 17.05 | -2.46106 / 0.02113 / 2.50311 | 46.6, 1.03 | 279 |
| fast seed 2 | 64.57 | 76.02 | 69.29 | 67.43 | 7.039 | -2.52934 / -0.01309 / 2.50323 | 18.9, 0.26 | 278 |
| fast seed 3 | 65.54 | 81.56 (bound) | 70.26 | 69.53 | 1.018 | -2.58044 / -0.04694 / 2.48674 | 33.2, 0.10 | 275 |

Against the loop table (8-cycle readings) the model's nominal codes differ by at most 0.56, 0.73
and 0.36% FS at tt, slow and fast (model_agreement below). Of the three SFDR figures under 78 dB,
tt seed 2 has a second harmonic at 40.4 kHz and fast seed 2 a spur at 222.2 kHz, the eleventh
harmonic of the tone (as has fast nominal, at 77.55 dB); slow seed 1 is bound by its noise floor.
Its SNDR of 59.2 dB comes from the bias gain noise: at that sample the one pre-run end that the
model bench takes gave 484 ppm of thermal gain noise and a vbp flicker 17 times that of slow
nominal (164 ppm), where the slow bias has no headroom (bias_headroom on the pending list) and its
eight operating points in the noise bench spread by 5.5 to one. The PFD phase runs away with both
gains at +30% at tt and slow and reaches 0.996 cycle at fast nominal and 17 cycles at fast seed 1;
Kcco Idac is above its target (Blocks at every corner).

The model bench's point cost 257 to 355 CPU-s in that run (at tt nominal and fast nominal: the SRO deck 135 and
151 s, the bias deck 43 and 45 s, the CCO deck 31 and 30 s, the DAC delay deck 26 and 31 s, and
the model's own runs 101 and 95 s, where the budget adds its runs of 262,144 clocks; at the seeded
points the model's runs cost about 30 s).

Every point of the model bench holds one of the loop bench's slots (Simulation) while it runs, at a
priority of 7, its own length in loop cycles, so that its block runs do not crowd the loop's
transients and it takes the slots that the loop leaves free. The bench's time-out is therefore
that of a whole loop run.

The model_agreement row is printed by the loop bench at each nominal point: beside its transients
the point runs `benches/agreement.tcl` in a slot of its own, which characterises the blocks through
the loop's own header and netlist, runs the model at −0.8, 0 and +0.8 FS for 65,536 clocks each
(seed 0, 512 settling clocks), and writes the long-run mean codes. The loop bench prints them as
model_code_* and the largest difference from its own codes, over its full-scale code, as
model_error_pct. A failed agreement job leaves that row without a figure, so the row fails while
the transistors' rows are still judged. In the clean-clone .ci/run of commit dfb94f4:

| point | model code +0.8 / 0 / −0.8 FS | model error (% FS) |
| --- | --- | --- |
| tt nominal | 2.11743 / -0.00003 / -2.11746 | 0.560 |
| slow nominal | 1.79828 / -0.00002 / -1.79828 | 0.733 |
| fast nominal | 2.51732 / -0.00002 / -2.51732 | 0.361 |

The planted SRO fault (`tests/faults/sro_high_current.patch`, every I_H leg at half width) gives fH
4.22 MHz and a2 3.36 at tt in a `signoff sim` of the SRO bench, so the sro_gain row catches it. In
a `signoff sim` of the model bench at tt with the fault, SNDR fell to 63.40 dB at the nominal point
and 62.42 to 63.43 dB over the samples, about 2 dB below the same runs without it. The SNDR row
cannot catch the fault while it misses without it, so the fault names the sro_gain row and the
pending list says so.

The bench uses the Verilator build. Before the flicker terms, a 65,536-clock record (with 512
settling clocks) took 0.25 CPU-s in Verilator 5.046 and 69 CPU-s in Icarus Verilog 13.0. With the
flicker sequences of the vbp and of every unit, a seeded point's model runs (the tone, the DR
tone, the mismatch budget, the DC levels and the stability cases) cost about 30 CPU-s in Verilator and a nominal point's, with the budget, about 100 CPU-s
(dfb94f4 run above), which Icarus would make hours. Both run the same sources to identical
codes over the first 38,000 clocks of that record, after which rounding in the chaotic loop
separates them (SNDR 64.97 and 65.03 dB); `tests/model.test` checks the two builds against each
other and the model against the balanced-current code y = vin / (2 Idac (Rin + Rsource)).

## Documents

The doc folder holds four documents.

| document | contents |
| --- | --- |
| Datasheet | the design, ports, operating conditions and every row of the specification at every corner, from a signoff run |
| Design review | the faults found in the plan, their fixes and what covers each |
| Design failures | design failures met, with cause and fix |
| Simulation cost | step settings and CPU time of the whole-modulator transient |
