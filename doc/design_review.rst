Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand and with a phase-domain model of the loop. The table keeps the serious faults that
they showed, the fix taken and what covers each one now. A second set of cases came from a later
reading of the plan and the specification, without simulation; it is the second table. Severity
is high where a limit of the specification fails outright, medium where it fails at a corner or
on a fraction of parts.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The mean mismatch between the two 9-unit DAC halves is not shaped. With a tri-state PFD
       DP + DM grows with the code, so the error is even in the input: about -68 dBc of HD2 at
       -3 dBFS with 20 um2 units.
     - high
     - The halves are chopped every 16 clocks, so their mismatch sits at fs/32 and its
       harmonics.
     - chop cell (built); model sndr and sfdr rows with the array's unit currents (pending)
   * - 2
     - With a1 = 0.12, CCO gain +30%, SRO gain -30% and half a period of excess delay, the PFD
       phase reaches 0.92 cycle at +0.8 FS and slips with the real Rin Idac.
     - high
     - Gain moved to the SRO: a1 = 0.09, a2 = 6.6 (fL 1.0 MHz, fH 6.9 MHz), full-scale code
       sized at the low-resistance corner.
     - cco_gain, sro_fl, sro_fh and sro_gain rows at every corner; model stability row (pending)
   * - 3
     - A ring fed from a fixed current spreads its f0 from 15.0 to 27.7 MHz over the corners and
       crosses fs, where PFM tones alias into the band.
     - high
     - Constant-frequency bias: a replica ring, an rppd resistor and an amplifier set Idac so
       that f0 follows R C only.
     - cco_f0 row at every corner, bias_pm and bias_startup rows
   * - 4
     - An SRO starved through one shared node swings from that node to VDD, 0.72 V at the fast
       corner, above the flip-flop threshold, so the counts stay 0 and the loop opens. The CCO
       tap has the same problem.
     - high
     - Every SRO inverter is starved on its own; the CCO tap goes through a level shifter.
     - sro_low row at every corner; function row at fast (pending with the corner work)
   * - 5
     - end_run counted reset and ring start-up and failed at every corner; an SRO bias taken
       from vbp would wait 10 cycles at slow.
     - medium
     - end_run counts from cycle 48; the SRO legs take vbn and vbc straight from the iref diode.
     - end_run and startup_rings rows
   * - 6
     - The plan's 40 uV for CCO phase diffusion needs an ideal ring; a real one gives 54 to 63 uV
       at 85 C. Noise on vbp cancels at a balanced code, where .noise runs.
     - high
     - The CCO is budgeted with its own excess factor; vbp is filtered and .noise also runs with
       an unbalanced code.
     - noise row (noise bench prints each contributor and the excess factor)
   * - 7
     - k falls to 0.43 at the slow corner with a fixed-current CCO and SRO, and SNDR to 67 dB.
     - medium
     - The constant-frequency bias holds a1; the SRO on iref speeds up at low VDD.
     - cco and sro rows at every corner; model sndr row (pending)
   * - 8
     - Nine loop runs at 23 CPU-s a cycle take about 99 minutes before any other bench.
     - medium
     - Step settings against a 0.1 ns reference and a measured cost a cycle; the loop sets its
       own time. The typical point runs its three levels as separate transients side by side.
       This is open: a cycle still costs 40 to 51 CPU-s. Only the typical point fits CI, as four
       81-cycle runs side by side; the corner and mismatch points do not.
     - step study and cost record (Simulation cost); the typical loop rows in CI; corner and
       mismatch loop rows on the pending list
   * - 9
     - A 24-cycle sinc3 window leaves up to 0.99% FS of shaped quantization error against a 1%
       agreement limit.
     - medium
     - 36-cycle sinc3 windows for every level and for the start-up window.
     - measurement procedures and their tests
   * - 10
     - The configuration of kind models has no DRC or LVS, so the drawn DAC could not be judged.
     - medium
     - The drawn array gets a configuration of kind analog of its own.
     - pending until the array is drawn

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Swapping UP and DN between the SROs at each chop toggle moves the SROs' uncounted phase
       residues into the other role with the wrong sign. The error is shaped only to first order
       and limits SNDR to about 52 dB.
     - high
     - UP stays on SRO_A and DN on SRO_B. The chop cell selects which sampler word steers each
       DAC half with a 2:1 selector, and the line swap toggles at the same clock edge.
     - chop cell structure; model sndr row (pending)
   * - 2
     - One percent of CCO pair frequency mismatch gives 5.1% FS of offset, not 2.4%, so at the
       budgeted 0.25% sigma the 2% offset limit is only 1.6 sigma away.
     - medium
     - Pair mismatch budgeted at sigma 0.13% or less, with a mismatch row on the CCO pair alone.
     - open: the pair mismatch bench is not built and is on the pending list
   * - 3
     - An SRO starved on its falling edges only gives tap crossings at alternating spacings,
       which raises the quantization noise by up to 6 dB, and the model assumes even steps.
     - medium
     - Rising edges are starved as well, from the same reference. The spacing is still uneven
       at tt (15%) and fast (32%) because the inverters' trip points do not track the sampler
       threshold; this is open.
     - sro_spacing row at every corner (unmet at tt and fast, listed); the model takes the
       simulated phases (pending)
   * - 4
     - No sampler can count 9, because fH gives at most 8 transitions a clock, so the end_run
       row prints 0 whatever the loop does.
     - medium
     - A second row counts cycles in which either sampler reaches floor(18 fH / fs), with fH
       simulated by the loop bench on the real bias at the same corner (fH 6.39 MHz at tt, so
       the count is 7).
     - end_run_saturated row, with the loop's corner and mismatch runs (pending)
   * - 5
     - With a1 u_fs = 0.25 and a ring excess factor near 7, the input-referred thermal noise
       reaches about 64 uV at 85 C against 60 uV.
     - high
     - Noise estimated at every corner, 85 C included. The case holds and is worse: the ring runs
       near threshold, so its excess factor is about 21 rather than 7, and the replica bias adds
       its own noise at an unbalanced code. Open, with the loop gain change waiting for the
       model's stability row.
     - noise row at every corner (unmet, listed)
   * - 6
     - The replica lacks the CCOs' input current, so Vcco, the full-scale code and f0 move with
       the corners.
     - medium
     - Not fixed in this build. The replica is fed with the equivalent of nine units plus the
       typical input current, and f0 stays inside its window at the three corners (16.7 to
       23.2 MHz), with little margin at slow. Holding Vcco from the replica loop is open.
     - cco_f0 row at every corner; function row at the corners (pending)
