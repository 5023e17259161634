Simulation cost
===============

The whole modulator has 2,316 transistors, 1,232 of them in the kit cells of the samplers, chop and
PFD. The loop bench runs it in one ngspice transient per point, one thread a run, with PSP103 from
the kit's OSDI models. Device evaluation dominates: on every run below the matrix load took 85 to
90% of the analysis time.

Step settings
-------------

Every setting was tried on the loop bench's circuit at typical, with the input at +0.8 FS from
power-up. All runs used a 0.25 ns step ceiling unless the table says otherwise.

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

Trapezoidal integration with reltol 1e-4 and a 0.25 ns ceiling is the loop bench's setting.

Reference comparison
--------------------

The chosen setting was compared with a 0.1 ns ceiling at the same reltol of 1e-4 on 40 cycles at
+0.8 FS from power-up (make step-study's reference case, run as build/step_ref, against the
48-cycle run of the chosen setting). The two code sequences are identical for the first 21 cycles
and then differ by single-code moves, as two runs of a noise-shaped loop do once their edges part
by a fraction of a step. Over cycles 16 to 39 both give a sinc3-weighted mean code of 2.1406 and a
plain mean of 2.0417, so the difference is 0.0% FS, within the 0.1% FS that the settings must hold.
The 20-cycle run at the default reltol of 1e-3 also gave the reference's first 20 codes exactly,
but longer runs at that setting stopped.

The reference cost 49.7 CPU-s a cycle (820 time points and 3,163 Newton iterations a cycle),
only 13% more than the chosen setting, because the tolerance, not the ceiling, sets the step.


Cost of a cycle
---------------

Measured by make loop-typ (four runs sharing the eight cores with up to four other ngspice runs):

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

Device evaluation took about 85% of the analysis time in every run, so neither KLU nor a
different matrix ordering would change this much. At 40 to 47 CPU-s a cycle the 208-cycle
start-up and three-level run takes 140 to 165 minutes on one thread, against a CI budget of 100
minutes for everything, and the nine corner and mismatch points would take about 21 hours of CPU.
The 12 CPU-s a cycle that the corner work needs is not reached: the tolerance that keeps the loop
from stopping more than doubles the time points of the default setting (632 against 292 a cycle).
The loop bench therefore does not run in CI. It exits at every corner and sample with that reason,
its rows stay on the pending list, and make loop-typ records the typical figures in the README.

CI itself (make test: netlists, measurement tests and signoff run whole) took 366 s and 281 s of
wall time on two clean clones, with four and then one loop run sharing the machine.

