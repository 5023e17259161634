Simulation cost
===============

The whole modulator has 2,316 transistors, 1,802 of them in the kit cells of the samplers, chop and
PFD. The loop bench runs it in one ngspice transient per point, one thread a run, with PSP103 from
the kit's OSDI models. Device evaluation dominates: on every run below the matrix load took 85 to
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

Trapezoidal integration with reltol 1e-4 and a 0.25 ns ceiling was the loop bench's setting until
a start-up run of the circuit with the extracted array and the retuned SRO stopped at it in CI
(Design failures). It is still the setting, and the bench now remakes a run that stops, once, with
trtol 5. Loosening the truncation tolerance alone (trtol 20) nearly
halves the time points, but long runs then stop on a Newton failure (three of the five runs made at this setting stopped, after 38.5 to
127.3 cycles), and a stop is
deterministic, so a deck that stops does so every time on the same machine.

Reference comparison
--------------------

``make step-study`` runs 40 cycles at +0.8 FS from power-up with a 0.1 ns ceiling at reltol 1e-4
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

A nominal point now simulates 81 + 30 + 3 × 45 = 246 cycles and a seeded point 165, against 324 and
243 before. The wall time of a nominal point is still set by the 81-cycle start-up run, and the
prefix and one level run take 75 cycles in sequence.

Nine points
-----------

The loop rows name nine points: tt, slow and fast nominal, and two mismatch samples at each
corner. They take 3 × 246 + 6 × 165 = 1,728 simulated cycles, which at 40 to 51 CPU-s a cycle is
about 78,000 CPU-s, more than two and a half hours on eight cores, against CI's 100 minutes. The levers tried do not close that
gap: trtol 20 halves a cycle but stops on Newton failures (Design failures), trtol 10 stopped at
cycle 17, device evaluation is about 90% of the time and ngspice evaluates every compiled-model
instance at every Newton iteration, and the kit cells of the samplers (1,340 transistors) are fixed by the architecture. A level
estimate shorter than the 36-cycle sinc3 weight, corrected by the CCO phase difference at the
window's ends, would save about 12 cycles a level and is not built. CI therefore runs the typical
nominal point, and ``make loop-corner`` runs the others outside CI.
