Simulation cost
===============

The whole modulator has 2,152 transistors, 1,340 of them in the kit cells of the samplers (the
runs below before the end of this page had 2,316, 1,802 of them in the kit cells of the samplers,
chop and PFD). The loop bench runs it as several transients a point, each in 8-cycle segments, one thread
an ngspice run, with PSP103 from the kit's OSDI models. Device evaluation dominates: on every run below the matrix load took 85 to
90% of the analysis time.

Step settings
-------------

Every setting was tried on the loop bench's circuit at typical, with the input at +0.8 FS from
power-up unless the table says otherwise. All runs used a 0.25 ns step ceiling.

.. list-table::
   :header-rows: 1

   * - setting
     - run
     - outcome
   * - trapezoidal, default reltol 1e-3
     - 20 cycles (build/try2), then the four make loop-typ runs of the first attempt
     - 20 cycles at 22.5 CPU-s a cycle; every longer run stopped with 'Timestep too small' at
       vinp, topp or topn between 1.4 and 2.6 us
   * - gear
     - 48 cycles
     - stopped at 0.50 us (topp)
   * - trapezoidal, 1 pF pad capacitance on each input
     - 48 cycles
     - stopped at 1.26 us (vinp)
   * - gear, 1 pF pad capacitance on each input
     - 48 cycles
     - stopped at 16 ns (vinp)
   * - trapezoidal, xmu 0.3
     - 48 cycles
     - stopped at 1.32 us (vinp)
   * - gear, reltol 1e-4
     - 48 cycles
     - stopped by hand after 32 minutes without a failure, to free the core
   * - trapezoidal, reltol 1e-4
     - 48 cycles
     - completed: 714 time points and 2,983 Newton iterations a cycle, 44 CPU-s a cycle with
       nine runs sharing the eight cores

   * - trapezoidal, reltol 1e-4, trtol 20, KLU
     - 204 cycles, start-up and three levels in one transient (the loop bench in CI, twice, in a
       scratch copy and on a clean clone)
     - stopped both times at exactly 6.04331 us (cycle 96.7) with 'Timestep too small', after
       about 27 CPU-s a cycle
   * - the same, with a 0.4 ns delay gate in the PFD reset path
     - three 160-cycle level runs (make levels-typ in a scratch copy)
     - the -0.8 FS run stopped at 2.4065 us (cycle 38.5), 0.25 ns after a rising clock edge,
       and the +0.8 FS run at 7.954 us (cycle 127.3); the zero run completed; the change was not
       kept
   * - trapezoidal, reltol 1e-4, trtol 10
     - the three 116-cycle runs of the earlier typical point (scratch copy)
     - the +0.8 FS run stopped at 1.07558 us (cycle 17) with 'Timestep too small' at vinp, after
       9,847 time points; the other two runs were stopped by hand

Trapezoidal integration with reltol 1e-4 and a 0.25 ns ceiling, one transient a run, was the loop
bench's setting until a start-up run of the circuit with the extracted array and the retuned SRO
stopped at it in CI, and the fast corner stopped every 1 to 4 cycles after power-up (Design
failures). A stop is deterministic: a deck that stops does so every time on the same machine, and
no setting of the same transient recovers from it, because ngspice retries each smaller step from
the NaN that the failed Newton step left. The bench now runs in segments (below).

Segmented transient
-------------------

Every transient of the loop bench runs in segments of 8 cycles (the last one of a run up to 12),
with boundaries at a quarter of a cycle past a clock edge, where the clock is low. Each segment
after the first starts from an operating point in which every node is held at the voltage that the
segment before it saved at its last time point (.ic, without uic), so the devices' internal nodes
agree with that state. A segment that stops is made again from the same state with the next
setting of this list, and the segment after it goes back to the first:

1. reltol=1e-4 trtol=20, KLU
2. reltol=1e-4 trtol=18, KLU
3. reltol=1e-4, KLU
4. reltol=1e-4 trtol=1, KLU

A segment that stops at all four fails its run, with its time and settings. The first 16 cycles
after power-up run at a 0.15 ns step ceiling and the rest at 0.25 ns. Each segment's print step is
an eighth of the segment, so that ``linearize`` keeps the segment's last time point. Each run
prints its remade segments, and its CPU-s, time points and Newton iterations a cycle, with the
stopped attempts' CPU time included. CPU time is user and system time of the ngspice process, from
the shell's ``time``.

Reference comparison
--------------------

``make step-study STEP_CYCLES=24`` (commit af0a4c9, run beside the clean-clone .ci/run of the
same commit, with the machine's eight cores full) runs 24 cycles at +0.8 FS from power-up twice:
segmented with the loop bench's setting (three segments, the first two at 0.15 ns), and as one
unsegmented transient at reltol 1e-4 with a 0.25 ns ceiling as the reference. No segment stopped.

.. list-table::
   :header-rows: 1

   * - run
     - plain mean, cycles 16 to 23
     - CPU-s a cycle
     - time points a cycle
     - Newton iterations a cycle
   * - reference, one transient, reltol 1e-4, 0.25 ns
     - 2.125
     - 46.6
     - 688
     - 2,875
   * - segmented, reltol 1e-4 trtol 20 KLU, 0.15 ns to cycle 16, then 0.25 ns
     - 2.000
     - 31.8
     - 488
     - 2,156

The code sequences are identical for cycles 0 to 13, across the segment boundary at cycle 8.25.
In cycles 14 to 16 they differ by single-code moves between neighbouring cycles (3, 4, 1 segmented against
4, 2, 2), and from cycle 17 to 23 they are identical again. The running sum of codes never differs
by more than one code (the bench's running_sum_difference_codes is 1), so over the 8-cycle window
that 24 cycles leave the plain means differ by one code in eight. This is the behaviour of the
chaotic loop under any change of setting (the two runs differ in trtol, solver and the first
16 cycles' ceiling as well as in the segments), and the level estimate's own error bound is shown
on records with a known answer in the measurement tests. The segmented setting costs 0.68 of the
reference a cycle. ``make step-study`` exits non-zero after printing these figures, because the
configuration's loop rows find none of their figures in this mode.

Earlier comparison
------------------

The earlier ``make step-study`` ran 40 cycles at +0.8 FS from power-up with a 0.1 ns ceiling at reltol 1e-4
as the reference, and the candidate settings beside it. Means are taken over cycles 16 to 39.

.. list-table::
   :header-rows: 1

   * - run
     - sinc3 mean
     - plain mean
     - CPU-s a cycle
     - time points a cycle
     - Newton iterations a cycle
   * - 0.1 ns, reltol 1e-4 (reference)
     - 2.1406
     - 2.0417
     - 49.9
     - 820
     - 3,163
   * - 0.25 ns, reltol 1e-4 (the loop bench)
     - 2.1406
     - 2.0417
     - 44
     - 714
     - 2,983
   * - 0.25 ns, reltol 1e-4, trtol 20, KLU
     - 2.1465
     - 2.0417
     - 27.8
     - 422
     - 2,051

The 0.25 ns run at reltol 1e-4 is the 48-cycle run of the first step study, read over the same
cycles. The other two rows come from one run of ``make step-study`` with the two runs sharing the
eight cores with six other ngspice runs. The loop bench's setting gives the reference's means
exactly, within the 0.1% FS that the setting must hold. With trtol 20 the code sequence is
identical to the reference for the first 27 cycles and then differs by single-code moves between
neighbouring cycles. The running sum never differs by more than one code, so the plain mean is
exact, but the sinc3 mean differs by 0.0059 codes, 0.22% FS with the 2.66-code full scale of the
level runs, which is above the 0.1% FS asked of a setting.

Cost of a cycle
---------------

The level runs of ``make loop-typ`` (160 cycles, four runs sharing the eight cores with up to four
other ngspice runs) gave these counts:

.. list-table::
   :header-rows: 1

   * - run
     - CPU-s a cycle
     - time points a cycle
     - Newton iterations a cycle
   * - 160 cycles, +0.8 FS
     - 47.3
     - 732
     - 3,066
   * - 160 cycles, zero input
     - 39.7
     - 632
     - 2,614
   * - 160 cycles, −0.8 FS
     - 47.1
     - 733
     - 3,061

Device evaluation took about 90% of the analysis time in every run (matrix load time against
analysis time in the ngspice log), so the solver is not the bottleneck. ngspice's analysis time
is wall time, and it rises by about a fifth when eight runs share the eight cores.

The three 116-cycle runs of the earlier typical point (reltol 1e-4, one transient a level from
power-up) were run once to the end in a scratch copy, sharing the machine with up to five other
ngspice runs:

.. list-table::
   :header-rows: 1

   * - run
     - CPU-s a cycle
     - time points a cycle
     - Newton iterations a cycle
   * - 116 cycles, +0.8 FS
     - 51.3
     - 729
     - 3,052
   * - 116 cycles, zero input
     - 42.1
     - 621
     - 2,565
   * - 116 cycles, −0.8 FS
     - 51.0
     - 728
     - 3,038

Matrix load took 86% of the analysis time. At 51 CPU-s a cycle the 116-cycle point takes about
100 minutes, more than CI allows, so the typical point was cut to four 81-cycle runs. In the
clean-clone .ci/run of commit 2e1f6d9 (3911 s of wall time) they cost 48.0, 44.7, 40.0 and 44.8
CPU-s a cycle (start-up, +0.8 FS, zero, −0.8 FS).

Level runs continued from a saved state
---------------------------------------

A level run only needs the loop settled at zero before its step, so the three level runs now
continue from one 30-cycle prefix run instead of each powering up on its own. The prefix keeps only
its last time point, with every node. Each level run includes those node voltages as .ic lines and
starts from an operating point with them held, without uic, so the devices' internal nodes (which
the saved table leaves out, with the branch currents) agree with the saved state. A check on a
three-cycle prefix and a three-cycle continuation against six cycles in one run (tt, scratch copy)
gave the same ring, top-node and supply voltages at the seven times compared. The largest
difference, 3 mV, was on an edge of a level-shifted tap, which moves about 12 mV a picosecond there.
At a mismatch sample the prefix and its level runs draw the same mismatch, because they read the
same header and netlist in the same order (checked on the threshold shift of two devices
at tt, sample 1).

The same continuation, from the last time point of one segment into the next, is how the bench now
runs every transient (Segmented transient). With the 16-cycle level reading a nominal point
simulates 175 cycles and a seeded point 102 (246 and 165 with the earlier 36-cycle sinc3 reading,
324 and 243 before the prefix).

Nine points
-----------

The loop rows name nine points: tt, slow and fast nominal, and two mismatch samples at each
corner. A nominal point runs the start-up run (97 cycles: +0.8 FS from power-up, the start-up
window over cycles 48 to 80 and the +0.8 FS level over cycles 81 to 96), the 30-cycle prefix at
zero, and the zero and -0.8 FS level runs (24 cycles each: 8 to settle after the step at cycle 30,
16 read), 175 cycles. A seeded point runs the prefix and three level runs, 102 cycles. The nine
points take 3 x 175 + 6 x 102 = 1,137 simulated cycles, all of them in CI.

In the clean-clone .ci/run of commit af0a4c9 the runs cost 29.7 to 76.3 CPU-s a cycle (README, Loop
at every point), stopped attempts included, 18 segments were remade, and the nine points took
about 45,000 CPU-s (each run's CPU-s a cycle times its cycles). With the
block benches that is more than the 48,000 CPU-s that 8 cores give in 100 minutes, and signoff's
one tool a core left cores idle at the end, while the ninth point and the benches queued behind the
loop ran: CI took 7,733 s. The nine points do not fit CI's 100 minutes at this cost. A cycle
costs 39 to 45 CPU-s in a 0.25 ns segment with the cores full (the segments of the stopped run of
commit b54ce2f, Design failures), so the cost of a cycle is what must fall.

Runs that share the cores
-------------------------

In that run the points put up to 24 ngspice runs on the 8 cores, at nice 0 (the start-up runs and
the points of tt seed 1) and nice 5 (the rest). The same kind of segment cost about a third more
at nice 5: the zero and -0.8 FS level segments of tt seed 2 took 303 to 357 CPU-s (18.5 to 20.9 ms
a Newton iteration) against 236 to 252 CPU-s (14.3 to 14.9 ms) for tt seed 1 at nice 0 over the
same hours, with the same 16,400 to 19,000 iterations a segment, and the start-up run of the
typical point went from 13 to 15 ms an iteration in its first half hour, with about 11 runs on the
machine, to 17 to 19 ms once about 24 were. Segment 0 of that run's zero level at tt seed 1, run
again here from its own deck on an idle machine:

.. list-table::
   :header-rows: 1

   * - runs at once
     - CPU-s each (8 cycles, 16,377 iterations)
   * - 8, nice 0
     - 209.2 to 215.7
   * - 16, nice 0
     - 220.6 to 223.8
   * - 8 at nice 0 and 8 at nice 5
     - 206.1 to 208.5 and 201.6 to 206.0

So on an idle machine neither twice as many runs as cores nor nice raised the cost of an iteration
by more than about 5% (12.3 to 13.7 ms); the rise in CI came with many more runs than cores, each
of the lower-priority ones getting short slices of a core. A two-cycle run of the same deck held
263 MB (214 MB when it saved only the nodes that the bench reads), so 24 runs held several GB. The
loop bench now runs at most one transient a core over all points (README, slots), which keeps every
run on a core of its own, and gives the cores to the runs with the most cycles still before them.
A sketch of that schedule (1,137 cycles, 16 of each power-up run at 1.35 times the cost, eight
slots, the ninth point started when the first ends, the block benches at the end) ends the nine
points after about 4,370 s at 27 CPU-s a cycle, 4,820 s at 30 and 5,740 s at 36. In the clean-clone
.ci/run of commit ca94174, the first with the slots, the runs cost 24.4 to 61.4 CPU-s a cycle,
stopped attempts included, 18 segments were remade, the nine points took about 35,000 CPU-s,
and CI took 5,353 s (SIGNOFF PASS dac, SIGNOFF OPEN marvix).

Shorter readings and branched runs
----------------------------------

On a machine whose cores were about a third slower the clean-clone .ci/run of commit 2511b63 took
7,887 s, with the nine points at about 49,000 CPU-s (35 to 44 CPU-s a cycle with the cores full,
29.5 for the same segment alone on the idle machine), and the project's CI stopped at its two
hours (Design failures). The bench now does less, in four ways.

- Each level is read over 8 cycles after 8 of settling. The phase-corrected estimate's largest
  error on the phase-domain records is 0.084% FS at 8 cycles against 0.050% at 16, both under
  the 0.33% FS bound (`tclsh tests/run.tcl`).
- The zero run continues from the first run's state at cycle 48 and the -0.8 FS run from the zero
  run's at its cycle 8, so no point runs a separate prefix. A seeded point's first run holds
  +0.8 FS from power-up and is read over cycles 39 to 46. A nominal point simulates 89 + 16 + 16
  = 121 cycles and a seeded point 48 + 16 + 16 = 80, 843 in all against 1,137.
- At the fast corner every run takes the 0.15 ns ceiling, in 4-cycle segments. There it cost
  about as much a cycle as 0.25 ns (in a `signoff sim` of the loop bench at fast before commit 028325b, 9,600 against 8,800 Newton iterations for 4 cycles, 145 to 158
  against 146 to 154 CPU-s, cores full), and in a `signoff sim` of the three fast points (with
  the kit-cell PFD and chop, and the seeded points still after a prefix) it stopped once in their
  277 cycles, where the 0.25 ns ceiling had stopped 13 times in 379.
- The PFD (22 transistors) and the chop cell (276) are drawn at transistor level instead of kit
  cells (74 and 388), and the decimator's input load is the kit inverter's input capacitance, so
  the loop bench holds 2,253 transistors instead of 2,455. On their own benches (tt, one run at a
  time on a shared machine) 11 PFDs with their loads cost 19.8 CPU-s for 0.5 us against 129.7
  with the kit-cell PFD, and the chop bench 163 against 211 CPU-s.

In the clean-clone .ci/run of commit ee9a618 (empty HOME) the runs cost 27.7 to 42.4 CPU-s a
cycle, one segment was remade in the nine points, the spec check took 5,091 s and the faults
311 s, and CI took 5,445 s (SIGNOFF PASS dac, SIGNOFF OPEN marvix). The same tt start-up segments
cost 192 to 230 CPU-s in a stopped run of commit 028325b an hour earlier and 206 to 255 CPU-s in
this one, so the machine's speed moved by about a fifth between the two; the margin to the
100 minutes is about that.

The model bench grew with the noise budget and the 262,144-clock records: in the clean-clone
.ci/run of commit 1f4603a a point cost 287 to 355 CPU-s (the model's own runs about 100 CPU-s at a
nominal point, with the budget's runs, and about 30 at a seeded one), against 159 to 180 before.
The loop cost 27.2 to 38.5 CPU-s a cycle there, one segment was remade in the nine points, the
spec check took 5,150 s and the faults 258 s, and CI took 5,425 s (SIGNOFF PASS dac, SIGNOFF OPEN
marvix), so the margin to the 100 minutes is about a tenth.

The PFD bench now runs the bias block, the array and both CCOs before its detectors, at a 0.1 ns
ceiling: about 6 minutes of wall time a corner in the clean-clone .ci/run of commit a33ec1f, where
the noise bench 12 to 14 minutes a corner; both have an hour. That run took 4,512 s (the spec
check 4,224 s, the faults 194 s), with the measurement tests (about 100 s) before the sign-off
instead of beside it. The clean-clone .ci/run of commit 090b856 took 5,284 s, with two loop step
studies of four ngspice runs and a few block benches sharing the cores for its first 40 minutes.
A loop with the ramp-stage SRO (Design failures) cost 16 to 18% more a cycle at tt.
