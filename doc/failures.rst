Design failures
===============

Each entry is a failure met while building the first transistor-level modulator, with its cause
and the fix taken.

Whole-modulator operating point
-------------------------------

The first loop run stopped before its first time point: gmin and source stepping failed, then
"Timestep too small; initial timepoint" with NaN on the input and ring nodes. The CCO rings, whose
stages are cross-coupled latches, and the replica loop of the bias block have no well-conditioned
DC solution. The loop bench now starts from a 5 ns supply ramp with ``uic`` and en held low through
the ramp, so every latch starts from reset and no operating point is needed.

Noise bench operating point
---------------------------

The same rings stopped .noise at its operating point. The noise deck now takes each operating
point from the end of a 3 us transient (``optran``). For the rings this is a snapshot of the
oscillation rather than a DC solution, which is acceptable because only the currents delivered into
the CCO top nodes are read, but the bias contribution depends on the snapshot and is therefore the
least certain figure of the bench.

Noise analysis discarded
------------------------

.noise printed "no data saved for Noise analysis" because the deck's ``.save`` list, which keeps the
transient small, also applied to the noise run. The deck now issues ``save all`` before the noise
analyses.

Kit clock buffer at a 0.25 ns step ceiling
------------------------------------------

A run of the samplers, chop and PFD with an ideal 0.5 ns clock edge driven straight into a
sg13g2_buf_4 stopped with 'timestep too small' at that buffer's inner node. Every bench now drives
the clock through 50 ohm.

DAC wire-load estimates on a missing net
----------------------------------------

The DAC's estimated wire loads were first returned to vss, which the DAC cell does not have, so the
netlist tied them to a floating local node. They now return to vdd, which is an AC ground for the
PMOS array.

Cascode bias generator drawn with PMOS source and drain swapped
---------------------------------------------------------------

The two PMOS devices of the vbc generator were first placed with source and drain exchanged, because
the kit's PMOS symbol has its source on top. The netlist showed it before any simulation, and the
labels were corrected.

CCO gain above target with a plain ring
---------------------------------------

A current-fed ring gave about 1.08 MHz per DAC unit at 20 MHz, against 0.72 MHz, and a diode shunt
at the top node raised the gain further, because an lv NMOS diode at 0.5 V has less g/I than the
ring itself. Each stage is now fed from the top node through its own rppd resistor, which flattens
the ring's current-voltage curve and brings the gain into the 30% window (0.85 to 0.93 MHz).

SRO tap spacing
---------------

Starving both edges of every SRO inverter did not by itself give even tap spacing: the crossings
alternate because the cascoded NMOS path and the plain PMOS path start to conduct at different
input levels compared with the flip-flop threshold. Widening the PMOS inputs balances one corner only
(slow passes, typical and fast fail). A second attempt narrowed the PMOS inputs from 0.8 um to
0.55 um (signoff sim of the sro bench in a scratch copy): the spacing became 12.0% at tt, 8.7% at
slow and 30.0% at fast, and fH at tt rose to 7.32 MHz, above its 7.11 MHz limit, so it was not
taken. An edge is timed by where the next inverter stops conducting against its starving current,
and the NMOS and PMOS levels for that do not track over the corners. A third attempt took the NMOS
cascode out of the edge (its gate to vdd), so that both sides are plain mirror legs: the spacing
became 13.2% at tt, 16.7% at slow and 21.9% at fast, and fH rose above its limit at tt (7.95 MHz)
and slow, so it was not taken either. A ring whose stages force both edges together is the next
step. This is open and listed.

SRO pseudo-differential ring
----------------------------

Cross-coupling inverters in the SRO, unstarved, overpowered the 0.05 to 0.5 uA starved edges, and
couplers sharing the starving legs locked the ring. The SRO is a single-ended nine-stage ring, which
still gives 18 transitions a cycle on its nine taps.

SRO start-up read from the DAC halves
-------------------------------------

The start-up check first summed the counts of the a and b words to decide whether each SRO runs.
Those words belong to the DAC halves, and the chop moves the DP and DM words between them every 16
cycles, so one live SRO could have made both look alive. The check now takes the DP word (SRO_A)
and the DM word (SRO_B) through the chop phase.

Loop transient stopping at the input and CCO top nodes
------------------------------------------------------

With the default tolerances every long loop run stopped between 1.4 and 2.6 us with 'Timestep too
small' at vinp, topp or topn, and the r3_cmc resistor model then reported voltages beyond its vmax
of 9.9e9 V, which is Newton diverging rather than a circuit event. Gear integration failed earlier,
as did a 1 pF pad capacitance on the inputs and damped trapezoidal integration. The trapezoidal
method with reltol=1e-4 ran 48 cycles through the failure points, at about twice the time points a
cycle, and is the loop bench's setting.

Noise of the replica bias
-------------------------

The noise bench put the bias at 63.5 uVrms input-referred at tt with an unbalanced code, against a
budget of 8 uVrms. The reference branch carries half a unit, and the loop passes its noise, and the
OTA's, to every unit up to about 1.4 MHz. A second attempt (scratch copy, noise and bias benches)
quartered the OTA tail current and made the vbp MIM capacitor four times larger: the bias
contribution fell only to 51 uVrms, because most of it lies below the new bandwidth, and the start-up
broke its limit (1.96 us at tt and 2.26 us at slow against 1.875 us), so it was not taken. The loop
bandwidth must fall below the band while start-up is made fast by other means, or the reference
branch must carry more current. The CCO's own phase diffusion (64 uVrms at tt) is a separate,
larger term, because the ring runs near threshold with an excess factor near 21.

Loop run stopped by its own time limit
--------------------------------------

The 208-cycle run of make loop-typ was stopped after 150 minutes, the limit that the loop bench
set for itself, because four runs shared the machine and a cycle cost up to 47 CPU-s. The three
level runs had finished and are recorded. The bench then ran one 116-cycle transient a level side
by side (it now runs four of 81 cycles, below).

Loop transient stopping on a Newton failure at trtol 20
-------------------------------------------------------

To fit the start-up and three-level run (204 cycles in one transient) into CI, the truncation
tolerance was loosened to trtol 20 with KLU, which cut a cycle to about 27 CPU-s. The run stopped
at 6.04331 us (cycle 96.7) with 'Timestep too small' at vinp, twice and at the same time point, so
the stop is deterministic for a given deck. The step was cut to 3e-22 s without convergence, which
is a Newton failure rather than a circuit event, and vinp is only the first node in ngspice's list.
A rerun that saved more nodes stopped at the same point, with the P ring's level-shifted tap
falling from 1.2 V to 0.43 V within the last step into the clock input of the PFD's flip-flop.
A delay gate that stretched the PFD's reset pulse to about 0.5 ns did not help, because
a -0.8 FS level run with it stopped at cycle 38.5, 0.25 ns after a rising clock edge, where the
samplers and the chop switch, and the +0.8 FS run stopped at cycle 127.3. The change was not kept. The bench went back to reltol 1e-4 at the default trtol,
which no run has stopped, and cut the wall time instead by running the three levels as separate
transients side by side, each 116 cycles from power-up.


Loop deck ending before the power window, and trtol 10
------------------------------------------------------

The three 116-cycle runs at reltol 1e-4 finished in a scratch copy (about 51 CPU-s a cycle at +0.8
and -0.8 FS, 42 at zero), but the bench stopped in its measurement: the power span of the level
window ran to the end of cycle 115, half a period after its mid-cycle sample, while the deck
stopped 0.1 period after that sample. The measurement tests had written a waveform long enough for
the window, so they did not see it. Each deck now runs 0.6 period past its last sample. A run at
trtol 10 (reltol 1e-4, scratch copy) stopped with 'Timestep too small' at 1.076 us, cycle 17 of the
+0.8 FS run, so trtol stays at its default.

The typical point was then cut to four 81-cycle runs: the start-up run at +0.8 FS, and three level
runs that power up at zero, step at cycle 36 and read their level over cycles 45 to 80.

DAC array refused by LVS with its wire-load estimates
-----------------------------------------------------

The array's schematic carried estimated wire loads (cparasitic) on its select lines and outputs.
LVS refused that netlist, because an ideal capacitor has no drawn counterpart. The array is
matched against its schematic netlist without those lines, which the Makefile writes, while the
modulator's configuration still simulates the schematic with its estimates.

DAC array DRC at the line-swap switch gates
-------------------------------------------

The first DRC run found eight M2.c1 violations at the gate vias of the line-swap switches: the Metal2
lead started below its Via1 and left no end cap. The lead now starts above the via.

DAC matching bench steering 17 units
------------------------------------

The first matching run read 17 units in place of one, because the bench drove the select levels
inverted. A PMOS steering switch conducts with its gate low, and the levels were corrected.

Coupling between opposite DAC select lines
------------------------------------------

The first extraction showed about 50 fF between a_one and a_zero and between b_one and b_zero,
lines that feed opposite outputs on neighbouring Metal3 buses. The buses were reordered so that
lines feeding the same output are neighbours, and narrowed to 0.22 um. One opposite pair is left,
at 40 fF. The extracted loads on the select lines (61 to 92 fF) are well above the 10 fF that the
schematic had estimated.

Level run at trtol 20 stopping on a Newton failure
--------------------------------------------------

The typical point was run once with the level runs continued from the prefix's state, at
reltol 1e-4, trtol 20 and KLU (scratch copy, before the array was drawn). The prefix reached its 30
cycles at 22 CPU-s a cycle, but the zero level run stopped with 'Timestep too small' at 1.196 us of
its own time, its cycle 19. The start-up run and the other two level runs had not stopped when they
were stopped by hand, to free the cores. With the earlier runs (the 204-cycle deck, which stopped at
the same point twice, and the three 160-cycle runs, of which two stopped), trtol 20 has met four
distinct stops in about 570 simulated cycles here. If a run were remade from its start at
reltol 1e-4 after a stop, an 81-cycle run would cost more on average than at reltol 1e-4 alone, a
45-cycle run would save about a tenth, and a stop late in a run would nearly double its wall time.
The loop bench keeps reltol 1e-4.

CCO and bias rework not taken
-----------------------------

A rework of the CCO, the input resistors and the bias block aimed at the narrowed CCO gain, a
full-scale code of 3.2 and lower noise (block benches at tt, slow and fast, on a branch). The stage
feed grew to 22 squares of rppd, the ring devices shortened to 0.3 um, Rin fell to 8.3 kohm, and
resistors of 36 Rin from each input fed the replica top and the set resistor with the input
common-mode current. It met the noise row (idle totals 48.7, 50.1 and 43.2 uVrms) and held f0 at
19.5, 17.1 and 22.5 MHz, but it was not taken, for these failures:

- The CCO gain stayed out of its window at slow and fast (0.836 and 0.589 MHz) and reached
  0.984 MHz at the slow crossing with best-case passives. Every ring tried gave a frequency that
  rose as the 0.34 to 0.38 power of its current, where 0.32 is needed.
- Holding f0 made Idac absorb the input common-mode current (0.6 V - Vcco) / Rin, so Idac fell to
  4.72 uA at fast, below the bias_idac row's 5 uA, and the full-scale code spread from 2.33 at slow
  to 5.58 at fast.
- The replica loop's PMOS input pair ran out of input range at slow, with the replica top at
  0.68 V on 1.08 V (Idac 9.4 uA, start-up 2.30 us); an NMOS input pair mended it.
- The headroom VDD - Vcco fell to 0.384 V at slow, below the 0.43 V budget.
- The CCO pair mismatch read 0.246% (six samples at tt) against 0.13%.
- The reference noise at the tone's rms code read 4.7, 36.0 and 56.5 uVrms, and the tt figure
  moved from 38.9 to 4.7 uVrms between two builds with the same noise sources, because .noise
  linearises the oscillating replica at the instant its pre-run ends.

Start-up run stopping at reltol 1e-4
------------------------------------

The first clean-clone .ci/run with the extracted DAC array and the retuned SRO (commit 1859e3c)
stopped in the start-up run with 'Timestep too small' at 2.340 us (cycle 37), at reltol 1e-4 and a
0.25 ns ceiling, the setting that no run of the earlier circuit had stopped. The level runs of the
same point completed. The next .ci/run (commit 522d80b), with a 0.24 ns ceiling, stopped in the
start-up run again, at 3.127 us (cycle 50); the bench remade the run with trtol 5, which could not
finish within the bench's 90 minutes, and that run was stopped by hand. The stop is the Newton
failure at a flip-flop event that the looser settings meet more often, and with these two changes
the +0.8 FS start-up met it twice in two runs. The extracted array in the loop and the SRO retune
were therefore taken back from the modulator's configuration: the drawn array keeps its own
configuration, and the loop simulates the schematic array and the earlier SRO, on which no run at
reltol 1e-4 and 0.25 ns had stopped before. The bench keeps the remake with trtol 5 for a run that
stops. Which of the two changes makes the start-up run fragile was not found.

Noise bench at slow with the extracted array
--------------------------------------------

With the extracted array in the noise bench, the bias contribution at the unbalanced code read
445 uVrms at slow (38 uVrms at tt), against 62 uVrms with the schematic array. The .noise operating
point is the end of a 3 us transient, which for the oscillating replica is a snapshot, and the
extracted array's gate capacitance on vbp moves that snapshot. The figure is not trusted, and the
noise row stays pending with the estimate itself open.

Loop stopping after power-up at the fast corner
-----------------------------------------------

The fast nominal point could not be simulated with the bench's earlier setting (one transient a
run, reltol 1e-4, a 0.25 ns ceiling, a stopped run made once more from its start at trtol 5): the
start-up run stopped with 'Timestep too small' at 0.167 us and again at 0.254 us when remade, and
the prefix and the +0.8 FS level run stopped too (Design review, Faults of the corner work, row 1).
The stop is a Newton step that lands on a switching kit flip-flop: PSP103 has no voltage limiting,
the guesses run to NaN, and ngspice retries every smaller step from that NaN, so no setting of the
same transient recovers, and a remade run meets the next stop further on. The bench now runs every
transient in 8-cycle segments, each continuing from the node state that the one before saved, and
remakes a stopped segment from the same state with the next setting of a fixed list (reltol 1e-4
with trtol 20, 18, the default and 1, KLU). The first 16 cycles after power-up, where the fast
corner stopped every 1 to 4 cycles, run at a 0.15 ns ceiling.
In the clean-clone .ci/run of commit af0a4c9 every run at every point finished. The fast nominal
point's start-up run stopped seven times and was remade each time: segments from cycles 16.25 and
40.25 at trtol 18, the segment from cycle 48.25 at the default trtol, and the segment from cycle
64.25 only at the last setting, trtol 1 (108 CPU-s a cycle for that segment).

Segment state saved before the segment's end
--------------------------------------------

A segment saves its last time point, after ``linearize``, as the state that the next segment
starts from. ``linearize`` puts the vectors on a grid of the transient's print step from its start,
so a print step that does not divide the segment can leave the grid's last point short of the
segment's end, and the next segment would then start from a state that is not the one at its own
start time. The print step is now an eighth of the segment, so the grid ends on the segment's end.

CCO phase read through the rings' power-up glitches
---------------------------------------------------

The level estimate reads the CCO phase difference at each clock edge from the crossings of every
ring tap. The first reading took every crossing from power-up, where the rings start with glitches;
a crossing record that holds them can break the phase reading's checks (crossings that must
alternate in direction) or shift its count of whole periods. The reading now leaves out crossings
more than a cycle before the first edge that it reads (measurement test
measure-edge-phases-glitch).

Nine loop points in two waves
-----------------------------

The first clean-clone .ci/run with the nine points in CI (commit b54ce2f) was stopped by hand after
29 minutes. signoff runs one tool a core, so eight points started and the ninth waited for one of
them to end, while each point ran its transients side by side (up to 13 ngspice runs on the 8
cores). The start-up runs had the cores first and every other run shared the rest, so all eight
points would have ended together, near the time that the whole loop's CPU time on 8 cores gives,
and only then would the ninth have started: about 140 minutes in all, estimated from the 39 to 45
CPU-s a cycle that its 0.25 ns segments had taken (the 0.15 ns segments took 26 to 46). The next
run (commit a7a4a02) gave the nominal points priority (nice 0 for the start-up run and the prefix,
5 for their level runs, 10 for every run of a seeded point). The typical and slow nominal points
ended after 68 minutes, the ninth point (fast, seed 2) started then, and at 91 minutes it had run 8
of its 30 prefix cycles, since it shared the cores with five seeded points' level runs at the same
priority: that run would have taken more than two hours, and it was stopped by hand. The run after
it (commit af0a4c9) ran the start-up runs and every run of one seeded point (tt, seed 1) at nice 0
and every other run at nice 5. That point ended after 32 minutes and the ninth point started then,
but the other benches (cco, sro, bias, noise and the planted fault) wait for a free slot too, and
the next point ended only after about 93 minutes, so they ran at the end, and CI took 7,733 s in
all (README). The run after it (commit 108c8b2) ran the points of seed 1 at every corner at nice 0,
so that three slots freed early; the project's CI passed it in 6,883 s, still above the 100
minutes. Priorities through nice left up to 24 runs on the 8 cores, and the runs at nice 5 cost
about a third more CPU time an iteration than the same runs at nice 0 (Simulation cost, Runs that
share the cores). The bench now holds every transient to one of as many slots as there are cores,
shared by all points, and gives a free slot to the waiting run with the most cycles still before
it, the points of seed 1 leading (README).

Loop points voided by the remade segments' messages
---------------------------------------------------

The clean-clone .ci/run of commit af0a4c9 ran every segment of every point to the end, and every
loop figure was within its row, but it ended SIGNOFF FAIL: signoff voided the six points at which a
segment had been remade, because the bench printed each stopped attempt's ngspice line ('Timestep
too small') to its output, and signoff takes an ngspice message in a command's output for a failed
run. The bench now writes those lines to remade.txt in the point's folder and prints only that the
segment was made again, with the remade counts as figures; a point whose segment stops at every
setting still fails with the message. In the clean-clone .ci/run of commit ca94174 signoff judged
the loop rows at every point (SIGNOFF PASS dac, SIGNOFF OPEN marvix).

Slots counted from one core
---------------------------

The first clean-clone .ci/run with the slots (commit e953da6) was stopped by hand after 5 minutes,
because one ngspice run at a time served all nine points. signoff sets OMP_NUM_THREADS=1 for its
tools, and nproc takes that variable for the count of cores, so the bench made one slot. The count
now comes from nproc with OMP_NUM_THREADS and OMP_THREAD_LIMIT removed (or from MARVIX_SLOTS), and
the bench prints it as ``slots``.

A freed slot taken before the next runs waited
----------------------------------------------

In a scratch run with tiny windows and three slots, a point that ended a run gave its slot back
before the runs that continue from it had said that they wait, so a run of lower priority from
another point took the slot first and the longest chain waited. A point now registers every run
that has become ready before it releases the slots that its ended runs held.

Bias noise with an input that does not reach vbp
------------------------------------------------

The model bench's first .noise of the bias block took a voltage source with no path to vbp as its
input. onoise_total was right (44 uV), but the rppd resistors' own contributions came out at 1e4
to 1e5 V, since ngspice scales them by the gain to that input, and the grouped bias noise read
7.7e10 uV. The deck now takes the reference current source, which reaches vbp, as the input.

Node voltages after a noise analysis of an oscillating block
------------------------------------------------------------

.noise keeps no node voltage, and with ``optran`` set every later operating point (an ``op`` to
read vbp, or the noise analysis after it) repeats the whole pre-run, which doubled the bias deck's
CPU time. The deck now reads vbp, vbn and vbc as averages over the last 0.3 us of a transient of
its own, then runs the pre-run and .noise once.

Stability with the built CCO gain
---------------------------------

In the model's stability cases (each gain at 0.7, 1.0 and 1.3, half a clock of DAC delay, ±0.8 FS)
the PFD phase ran away with both gains at +30% at the tt and slow nominal points (730 and 668
cycles) and reached 1.9 cycles at fast, and at the tt seeds the CCO gain at +30% alone took it to
0.99 to 4.9 cycles. The cause is the CCO gain of the build, Kcco Idac about 0.9 MHz a unit at tt
against the 0.72 MHz that the loop budget sets. No fix is taken yet; the cco_gain row is open for
the same reason.

SRO characterisation at a 0.5 ns step ceiling
---------------------------------------------

To characterise both SROs within the model bench's time, the SRO deck was run with both rings at a
0.5 ns step ceiling. On the nominal tt build fH moved by 0.015% and no crossing by more than 1e-4
of a period against 0.25 ns, but in two of three tt mismatch samples the transient stopped with
'Timestep too small' at an inner node of a load flip-flop. The deck is back at 0.25 ns, and both rings
fit in the bench's time because each window now starts at whichever tap crosses first and lasts a
little over one period, where waiting for ph0 made it up to two.

Logic bench too weak for a short first integrator
-------------------------------------------------

With the first integrator one bit short, the logic bench first passed, because its holds at full
scale were short enough that the integrator wrapped once, and that wrap fell at a phase of the
decimation that left every output word right. The full-scale
holds now last 4,000 samples each, which move the first integrator by 36,000 and wrap it four times
at different phases, and the planted fault breaks words.

Report reader taking nan for a slack
------------------------------------

The flow's report reader first checked its numbers with Tcl's own test for a double, which takes
nan and inf, so a report that held nan for a slack would have been read as a figure. The reader
now takes decimal numbers only, and its tests give it nan.

Unknown outputs from the gate-level netlist
-------------------------------------------

In Icarus every output of the Yosys netlist of kit cells stayed unknown after reset. Icarus does
not run the cell models' specify blocks, and without them the delayed copies of the pins that the
timing checks drive were never driven. The logic bench takes both out of a run-time copy of the
kit's cell models, and the kit's file is left as it is.

Bias loop phase margin from a kick response
-------------------------------------------

The bias bench read the replica loop's phase margin from the dip and overshoot of vbp after a
0.3 uA current step at 2.6 us. At tt and fast the settling was monotonic (an overdamped loop has no
overshoot to read), and at slow the sustained 0.3 uA load pulled vbp away to 0.15 V, so the row
printed 0 at every corner. The slow run-away is the amplifier, not the kick's shape: the replica top
(0.62 V) and set node (0.66 V) sit so high on 1.08 V that the PMOS pair's tail node is within 20 mV
of the supply, the tail current is gone, the loop keeps a 39 mV error between its inputs and can
source less than 0.1 uA into vbp (a 0.1 uA step also runs away, while a 0.3 uA pulse of 0.1 us
recovers in about 2 us), and the dc solution at slow is the latched state with vbp near 0 V.
Nothing outside the bench loads vbp with a steady current, so the step was an artefact, but the
headroom is real. The bench now measures the loop gain directly: a unit ac current into vbp gives
the closed-loop impedance, a second .ac with 1 F on the amplifier's inputs (ac only, dc kept) gives
the dead impedance, and T = Zd / Zcl - 1 (Blackman) gives the unity-gain frequency and the margin,
with every measure checked. The operating point is the end of the same 2.6 us settling (optran),
because the dc solution holds the replica ring still (rep 80 mV off at tt) or latched (slow). At tt
a transient with a 20 nA, 1.5 MHz current into vbp gave a closed-loop impedance 11% larger and 8
degrees later than the .ac, a margin of about 84 degrees against the .ac's 81, and ending the
settling 12.5 or 25 ns later (other phases of the replica) moved the margin to 77.9 and 83.7 degrees
and the unity-gain frequency from 1.73 to 1.52 and 1.61 MHz.

Loop bench time-out on a slower machine
---------------------------------------

The first clean-clone .ci/run of this build (commit 425eb91) was stopped by hand after 68 minutes.
Its loop runs cost 35 to 37 CPU-s a cycle where the same runs of the same circuit cost 26.5 to 29
in the run of commit ca94174 (the seed-1 points printed identical codes), so the machine's cores
were about 35% slower. The fast nominal point's start-up run had finished 7 of its 13 segments,
three of them remade, at about 9 minutes a segment, so the point would have outlasted the loop
bench's 110-minute time-out and failed. The loop and model benches now have 150 minutes. The whole
CI then takes longer than its 100-minute budget on such a machine, and the loop's cost a cycle is
what must fall.

Logic bench parameter file without the cubic ring terms
-------------------------------------------------------

In the clean-clone .ci/run of commit 2511b63 the logic bench and the reset test ran no word: the
model stopped at once because the parameter file that the logic bench writes for its modulator
(linear rings, even taps, equal units) had no cco_p_f3_hz_per_a3, a term that the model's cubic
ring fit added after the bench was written. The planted accumulator fault then could catch
nothing. The bench now writes the cubic and the Vtop cubic terms as zero. In a `signoff sim` of the
logic bench after the fix it found 0 failures in 1,640 words at RTL and gate level and 0 unknown
outputs in 611 checks, and with the accumulator patch applied to a copy it found 16 failures.

CI over its two hours
---------------------

The project's CI of commit 8e43e5c did not finish within its 7,200 s. In the clean-clone .ci/run
of commit 2511b63 the spec check alone took 7,527 s: the nine loop points simulated 1,137 cycles
at 35 to 44 CPU-s a cycle with the cores full (about 49,000 CPU-s, stopped attempts included),
beside about 10,000 CPU-s of block, noise and model benches, on 8 cores. A segment of the same
deck (tt, the zero run's second segment of that run) cost 29.5 CPU-s a cycle when ngspice ran it alone on the idle machine (236 s for 8 cycles), so a
third of the cost a cycle comes from sharing the cores. The fast corner's three points stopped 13 times in
their 379 cycles, all at the 0.25 ns ceiling, and each stop made its whole 8-cycle segment again
at a slower setting, so the fast start-up run cost 60 CPU-s a cycle and was the longest chain.

The bench now reads each level over 8 cycles instead of 16 (the phase-corrected estimate's largest
error on the phase-domain records is 0.084% FS against its 0.33% FS bound), branches the zero and
-0.8 FS runs from the first run's state at cycle 48 instead of a separate prefix, and reads a
seeded point's +0.8 FS level from power-up over cycles 39 to 46. The nine points now simulate
3 x 121 + 6 x 80 = 843 cycles. At the fast corner every run takes the 0.15 ns ceiling, which cost
about as much a cycle there (in a `signoff sim` of the loop bench at fast before commit 028325b, 9,600 against 8,800 Newton iterations for 4 cycles, 145 to 158 against
146 to 154 CPU-s with the cores full), and 4-cycle segments. The PFD (74 to 22 transistors) and
the chop cell (388 to 276) were redrawn at transistor level, and the decimator's input load in
the loop bench is the kit inverter's input capacitance instead of 19 inverters, so the loop
bench simulates 2,253 transistors instead of 2,455. The clean-clone .ci/run of commit ee9a618 then
took 5,445 s.

Seeded +0.8 FS window at the end of its run
-------------------------------------------

The first clean-clone .ci/run of the branched runs was stopped after 56 minutes, when all six
seeded points had failed: the +0.8 FS run ends a quarter period into cycle 48, where the zero run
branches, but the phase level asked for the CCO phase at the clock edge of cycle 48 (half a
period in), after the last tap crossing. The seeded window is now cycles 39 to 46, the phases of
that run stop at the edge after the window, and the window check fails a seeded window that does
not end a cycle before the branch. Read again from the same run's files, tt seed 1 gave
2.1766 codes at +0.8 FS, and readings over cycles 23 to 46 of that run spread by 0.015 codes,
so the loop had settled.

CCO centre frequency at the slow corner with a high supply
----------------------------------------------------------

A `signoff sim` of the CCO bench at the slow corner with the supply at 1.32 V (commit ee9a618)
gave f0 16.46 MHz against the cco_f0 row's 16.5 MHz floor, where the slow corner's own 1.08 V gives
16.71 MHz. The same run at the fast corner with 1.08 V met it (22.94 MHz). The CCO's margin at
the bottom of its window is about 1% at slow, the margin that the pending list's
replica_input_current item names. It is not mended, and the pending list carries it under
crossings.

Noise sweeps short of the band edge
-----------------------------------

Every .noise sweep was written ``dec 10 1 250k``. ngspice stops a decade sweep at its last grid
point below the stop frequency, 199.5 kHz here, so every integrated term covered 1 Hz to 199.5 kHz
and each white term read about 11% low in rms. It was found when the ring devices' white noise,
read from the bench's balanced .noise, gave a gamma 20% below the same device's .noise over 9.9 to
10.1 MHz. Every sweep now starts at 250 kHz / 10^5.4 (0.995 Hz), where the grid meets 250 kHz. In
`signoff sim` of the noise bench at tt, Rin moved from 8.0 to 8.9 uVrms, the DAC units from 20.2 to
22.6 uVrms and the bias thermal part at the tone's rms code from 26.1 to 29.2 uVrms.

Device noise total of the compiled models
-----------------------------------------

For a PSP103 device, .noise prints the device's own integrated total (onoise_total_n.xnp.nsg13_lv_nmos)
as 2.7e-6 V where its sources sum to 1.0e-9 V. The ring-device gamma therefore sums the device's
sources other than flicker and never reads the device total.

Flow bench under a parallel make
--------------------------------

The Makefile's test target came to run the measurement tests and signoff side by side
(``make -j2 unit signoff``). make passed its job server to signoff in MAKEFLAGS, and the flow bench
handed it on to the stock flow's own make, which then ran its steps in parallel, which its rules do
not allow: in the clean-clone .ci/run of commit dfb94f4 it stopped with "No rule to make target
2_1_floorplan.sdc", and the flow rows failed while every other item was met or on the pending
list. The flow bench now clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow; under a
scratch ``make -j2`` that runs the bench beside another job, the flow ran through (1,074 cells,
150 CPU-s).

PFD widths at a 0.25 ns step
----------------------------

The PFD bench took its widths from a transient with a 0.25 ns step ceiling, as the loop does. With
inputs driven through the CCO's output stage from taps shaped like the ring's own (0 to the top
voltage, about 5.4 ns rise and 1.5 ns fall), the same deck read up to 95 ps of width error at
0.05 ns of phase at tt and 40 ps near a full cycle at slow, and stopped on a kit cell's Newton
failure at tt and fast when its run was lengthened by 100 ns. At a 0.1 ns ceiling the errors are
16.3, 10.9 and 14.8 ps at tt, slow and fast and no run stops (`signoff sim signoff/marvix.toml pfd
--corner tt,slow,fast` on the bench's branch), and a 0.05 ns ceiling gave 7.3 ps at tt, so about
half of the 0.1 ns figure is the step's. The bench runs its detectors at 0.1 ns, whose figures err
high.

Layout script with standard input closed
----------------------------------------

A clean-clone .ci/run started with its standard input closed stopped at ``make layout``: the kit's
PCell library reads ``sys.stdin.encoding`` when it loads, and Python sets ``sys.stdin`` to None
when descriptor 0 is closed. The Makefile now gives the layout script ``/dev/null`` as its input,
and ``make layout`` with standard input closed then wrote the array.

SRO ramp stages and the cost of the loop
----------------------------------------

A fifth SRO was built for the tap spacing: each stage copies its input to its tap after a ramp of
its own, one MIM capacitor for the rising edge and one for the falling edge, both charged from one
source on vbp (I_L, and I_H while ctl is high) through two switches and each ended by a trip
inverter that sets or resets the tap's latch, so both edges share the source, the capacitor size
and the trip. In `signoff sim` of the sro bench it met every sro row at tt, slow and fast (tap
spacing 1.88, 3.09 and 1.05%, idle counts 1.30, 1.27 and 1.42, fH 6.48, 6.00 and 6.84 MHz), and at
the crossings fH fell from 9.44 to 7.64 MHz at the fast process with a 1.08 V supply. The planted
I_H fault gave a2 1.96 at tt, caught by sro_gain. The ring has 203 transistors against 95, and in
`make step-study STEP_CYCLES=16` at tt, run for both builds side by side while a CI run held the
cores, the first two 8-cycle segments cost 244 and 264 CPU-s against 210 and 223: 16 to 18% more
a cycle. The loop decides CI's wall time, which was about 90 minutes, so the ring would take CI past
its 100 minutes. It is not in the build; the loop must first become cheaper elsewhere, where the
samplers' kit cells hold 1,340 of its transistors. The first ramp-stage ring gave every stage its
own I_L and I_H sources; between ramps a source's drain rose to vdd and its long channel's charge
lifted the next ramp by about 0.18 V, which compressed fH / fL to 2.06, so one source feeds
whichever ramp runs (the ring has one edge in flight).

Bias loop gain linearised at another state
------------------------------------------

The bias bench took the dead impedance Zd from a second .ac with 1 F on the amplifier's inputs. Each
.ac takes its operating point from its own settling transient (optran), run with every source at
its time-zero value, so the 1 F held rep and vr at 0 V through that settling and Zd was read at
another state: the printed margins were 81.35, 92.35 and 78.10 degrees at tt, slow and fast. The
fault showed with an NMOS-input amplifier tried for the bias headroom, whose start-up path pulls
vbp to ground while its inputs sit at 0 V: it read a flat loop gain and no unity-gain frequency.
The bench now tracks rep and vr until 10 ns before the end of the settling and then holds each
against its own sample through 10 S, switched in for the second run only, so both runs linearise
the same state: 85.34, 88.74 and 86.83 degrees (`signoff sim signoff/marvix.toml bias` at each
corner). The planted bias fault (inputs exchanged) still fails bias_idac at every corner.


NMOS-input bias amplifier, first sizings
----------------------------------------

The NMOS input pair that gives the replica loop headroom at slow was first sized for flicker with
the 20 um by 20 um MIM on vbp (the bias bench deck at tt with the kit's corner libraries, on a branch).
Its gain-bandwidth put the unity-gain frequency above the set node's and the load mirror's poles:

.. list-table::
   :header-rows: 1

   * - pair, load, MIM (um)
     - unity gain (MHz)
     - phase margin (deg)
   * - 8/5, 6/6, 20 x 20
     - 2.76
     - 38.9
   * - 8/5, 4/4, 30 x 30
     - 2.62
     - 51.7
   * - 8/5, 6/6, 40 x 40
     - 1.48
     - 57.3
   * - 6/3, 4/4, 30 x 30
     - 2.87
     - 60.1
   * - 8/5, 4/4, 40 x 40
     - 1.74
     - 67.7

The last met every bias row at the three corners, but at slow its pair's gate-source voltage of
0.34 V put the tail at 0.27 V while vbp sat at 0.38 V, 0.11 V from the output device's source, so
a replica top above about 0.62 V at slow would have pushed that device out of saturation. The pair
was lengthened to 4 um by 10 um, which raises its gate-source voltage at slow to 0.38 V (tail 0.22 V).

Reference noise with the NMOS-input amplifier
---------------------------------------------

With the NMOS-input amplifier (4 um by 10 um pair, 4 um by 4 um PMOS loads, 40 um by 40 um MIM) the
noise bench read the reference noise at the tone's rms code as below (`signoff sim
signoff/marvix.toml noise` at each corner on a branch with this amplifier, µVrms, estimates):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - reference noise, thermal and flicker
     - 48.21
     - 194.8
     - 454.3
   * - of it thermal / flicker
     - 28.96 / 38.54
     - 53.28 / 187.4
     - 230.9 / 391.2
   * - spread of the eight points, repeat ratio
     - 1.61, 1.058
     - 6.02, 1.613
     - 24.4, 1.915

The 15 µVrms limit is not met. At tt the amplifier's own devices give 18 µVrms of the 48.2, and
the rest comes from outside it: the set branch's half unit (34 µVrms, its lower device's flicker
and its upper device's thermal noise the larger parts), the replica ring's own devices (27 µVrms)
and the set resistor (10 µVrms). At slow the replica ring's flicker gives 160 of the 195 µVrms. At
fast one of the eight points reads 620 µVrms of thermal noise at code 2, against 25 to 60 µVrms at
five others, with every source raised by the same factor, so at that instant the linearised
replica's slope nearly equals the set resistor's and the loop's sense gain nearly vanishes. The
PMOS-input amplifier, which held a 45 mV input error at fast and 39 mV at slow, had too little gain
there to pass such points in full, which is why its estimate read lower (107.6 and 245.3 µVrms).
The amplifier met the bias rows with headroom at slow, but Idac fell, and the noise bench's CCOs
ran at 16.00 MHz at slow, under cco_f0's 16.5, without a new set resistor; it is not in the build,
and the estimate at slow and fast is not trusted.

Full-scale code against f0 over the corners
-------------------------------------------

The CCO ring (w 19.2 um and 38.4 um, l 0.5 um) was run alone with its top held at 0.35 to 0.75 V
in steps of 80 mV at each corner (a scratch deck of the cell's own netlist, outside the project's
benches). It reaches 20 MHz at a top voltage of about 0.41, 0.55 and 0.66 V at fast, tt and slow.
The replica loop makes Idac proportional to the replica's top voltage over the set resistor, and
Rin tracks that resistor, so the full-scale code goes as 1 / Vcco whenever the loop holds f0. A
code within 3.0 to 3.4 needs Vcco within about 6% over the corners, where this ring moves by about
20%. Every mix of the replica top, the input common mode and the set resistor that a linear model
of the loop allowed (a tap towards the common mode, a share of the common-mode current in the set
resistor) traded the f0 spread against the code spread, and none held both windows. Holding both
needs a ring whose top voltage at f0 does not follow the device corners. Open.

Share of the input common-mode current in the set resistor
----------------------------------------------------------

Beside the replica's own common-mode current (46 (Rin + source) from each input), a second pair of
resistors fed half as much into the set node, which in the loop model lowers f0 at fast and raises
it at slow. With the PMOS-input amplifier, `signoff sim` of the cco bench gave f0 20.49, 15.75
and 24.53 MHz and Kcco Idac 0.730, 0.527 and 0.717 MHz at tt, slow and fast (set resistor 304 um);
the slow figures come from the amplifier's lack of headroom there. With the NMOS-input amplifier
in a scratch copy, fast gave 19.41 MHz and 0.363 MHz, with
Idac near 3 uA, and slow 17.55 MHz and 0.758 MHz. The cause of the low Idac at fast was not found,
and the pair was left out.

Unsteered units into the CCO tops
---------------------------------

To bring Kcco Idac to the 0.72 MHz of a1 = 0.09, each CCO top was also fed by 2.5 unsteered units
from vbp, the replica scaled to 1/23 took the input common-mode current through 46 (Rin + source)
from each input, the NMOS-input amplifier drove vbp and the set resistor was 328 um. `signoff sim`
of the cco and bias benches on that build gave Kcco Idac 0.742, 0.625 and 0.731 MHz at tt, slow
and fast, within 0.61 to 0.83, but f0 20.06, 16.37 and 24.47 MHz, outside 16.5 to 23.75 at slow
and fast, and a bias phase margin of 39.6 degrees at fast from the bench's earlier dead-impedance
run (above). It is not in the build: holding f0 and the full-scale code with this ring needs a top
voltage at f0 that does not follow the device corners (above).


Flow rows lost in the project's CI
----------------------------------

The project's CI of commit 090b856 ended SIGNOFF FAIL after 5,372 s, and the end of its output,
the only part read here, listed the loop, model and logic benches among the commands whose
figures were taken but not the flow, so the flow bench's run was voided and its locked rows
failed. Its cause was not seen: a clean-clone .ci/run of the same commit here, with the CI's
variables (CI=true, HOME=/root, standard input from /dev/null), was green in 5,284 s, and the flow
bench ran through with TERM and TMPDIR unset and from a clone at a 97-character path. Three changes
follow. The test target runs the measurement tests and then the sign-off, one after the other, so
no make job server reaches any bench (the last project CI that passed ran them so). The flow bench
runs a flow that stopped once more from clean folders and prints flow_runs, and one that stops
twice fails with the end of its log in the message. The sign-off target prints, after every log,
the failing items that are not on the pending list, so the end of CI's output names them.
