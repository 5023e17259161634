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
     - chop cell (built); model sndr and sfdr rows with the array's unit currents (unmet, listed)
   * - 2
     - With a1 = 0.12, CCO gain +30%, SRO gain -30% and half a period of excess delay, the PFD
       phase reaches 0.92 cycle at +0.8 FS and slips with the real Rin Idac.
     - high
     - Gain moved to the SRO: a1 = 0.09, a2 = 6.6 (fL 1.0 MHz, fH 6.9 MHz), full-scale code
       sized at the low-resistance corner.
     - cco_gain, sro_fl, sro_fh and sro_gain rows at every corner; model stability row (unmet, listed)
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
     - cco and sro rows at every corner; model sndr row (unmet, listed)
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
     - chop cell structure; model sndr row (unmet, listed)
   * - 2
     - One percent of CCO pair frequency mismatch gives 5.1% FS of offset, not 2.4%, so at the
       budgeted 0.25% sigma the 2% offset limit is only 1.6 sigma away.
     - medium
     - Pair mismatch budgeted at sigma 0.13% or less, with a mismatch row on the CCO pair alone.
     - cco_pair_mismatch row, five samples at every corner (unmet, listed)
   * - 3
     - An SRO starved on its falling edges only gives tap crossings at alternating spacings,
       which raises the quantization noise by up to 6 dB, and the model assumes even steps.
     - medium
     - Rising edges are starved as well, from the same reference. The spacing is still uneven
       at tt (15%) and fast (32%) because the inverters' trip points do not track the sampler
       threshold; this is open.
     - sro_spacing row at every corner (unmet at tt and fast, listed); the model takes the
       simulated phases of both SROs at each corner and sample
   * - 4
     - No sampler can count 9, because fH gives at most 8 transitions a clock, so the end_run
       row prints 0 whatever the loop does.
     - medium
     - A second row counts cycles in which either sampler reaches floor(18 fH / fs), with fH
       simulated by the loop bench on the real bias at the same corner (fH 6.39 MHz at tt, so
       the count is 7).
     - end_run row at every point of the loop bench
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
     - cco_f0 row at every corner; function row at every point; replica_input_current (listed)

Faults of the first build
-------------------------

The typical build was read as netlists and recorded runs, CI was run on a clean clone, and the loop
was run in a phase-domain model with the block figures that the build measured at each corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A cycle of the whole modulator costs 38.5 to 51 CPU-s at reltol 1e-4, so the loop's corner
       and mismatch points cannot run in CI and the locked rows at those points go unjudged.
       Looser settings stop on a Newton failure at a kit flip-flop event.
     - high
     - The level runs continue from a 30-cycle prefix's saved state, every transient runs in
       8-cycle segments continued from the saved node state, a stopped segment is remade with the
       next setting of a list that starts at reltol 1e-4 with trtol 20 and KLU, and each level is
       read over 16 cycles with the CCO phase correction, so a nominal point simulates 175 cycles
       and a seeded point 102. All nine points run in CI. In the clean-clone .ci/run of commit af0a4c9 every point
       ran through, with 7 segments remade at the fast nominal point, and CI took 7,733 s, above
       the 100 minutes. With the loop's transients held to one a core over all points (slots that
       go to the longest remaining chain) the clean-clone .ci/run of commit ca94174 took 5,353 s
       (SIGNOFF PASS dac, SIGNOFF OPEN marvix), 18 segments remade. On a machine whose cores
       were about a third slower the clean-clone .ci/run of commit 2511b63 took 7,887 s and the
       project's CI of commit 8e43e5c stopped at its two hours (Design failures). Each level is
       now read over 8 cycles with the same estimate (0.084% FS worst case on the phase-domain
       records), the zero and -0.8 FS runs branch from the first run at cycle 48, a seeded point
       reads +0.8 FS from power-up, the fast corner runs at a 0.15 ns ceiling in 4-cycle
       segments, and the PFD and the chop cell were redrawn at transistor level (74 to 22 and
       388 to 276 transistors), so the nine points simulate 843 cycles of a 2,253-transistor
       bench instead of 1,137 of 2,455. The clean-clone .ci/run of commit ee9a618 took 5,445 s
       (SIGNOFF PASS dac, SIGNOFF OPEN marvix), with 27.7 to 42.4 CPU-s a cycle and one segment
       remade.
     - loop rows at every point in CI; the runs' remade segments and CPU-s a cycle (README)
   * - 2
     - Kcco Idac is 0.897 MHz a unit at tt, 25% above the 0.72 MHz of a1 = 0.09. With +30% on
       both gains and half a clock of excess delay the PFD phase runs away in the phase-domain
       model (SNDR 13 dB), where 0.72 MHz holds it at 0.64 to 0.80 cycle.
     - high
     - The cco_gain row is narrowed to 0.61 to 0.83 MHz. A reworked ring (stage feed of 22
       squares of rppd, 0.3 um devices, replica at 1/18) gave 0.792, 0.836 and 0.589 MHz at tt,
       slow and fast and 0.984 MHz at the slow crossing with best-case passives. Over feeds of 13
       to 26 um, lengths of 0.25 to 0.5 um and couplers of an eighth to half strength the ring's
       frequency rose as the 0.34 to 0.38 power of its current, against the 0.32 needed. The
       rework was not taken (row 7). Open.
     - cco_gain row at every corner (unmet, listed)
   * - 3
     - fL is 0.871 MHz at slow, so the idle SRO count 18 fL / fs is 0.98, where the loop's idle
       tones fall in band (4 to 6 dB of SNDR lost near counts of 1 and 2).
     - high
     - Stronger low-current legs gave fL 1.23, 1.13 and 1.28 MHz and counts 1.39, 1.27 and 1.44
       at tt, slow and fast (fH 6.92 MHz at tt). They were taken back once, because with them and
       the extracted array the loop's start-up run stopped twice in CI, and are back now that the
       loop runs in segments that remake a stopped one. At the fast and hot crossing with a 1.08 V
       supply the count is 1.96 and fH 9.44 MHz, because the ring's frequency falls steeply with
       the supply. In the clean-clone .ci/run of commit af0a4c9 the counts are 1.388, 1.273 and
       1.444 at tt, slow and fast, met.
     - sro_idle_count row at every corner; the crossings (listed)
   * - 4
     - The full-scale code is 2.66, and every input-referred noise term falls as 1 / (a1 u_fs).
       A full-scale code of 3.2 gains about 1 dB of SQNR.
     - medium
     - Not in this build. The rework of row 2 set Rin to 8.3 kohm for 3.01 codes at tt, but the
       code followed the CCO top voltage over the corners (row 7). Open.
     - pending (fs_code)
   * - 5
     - The ring runs near threshold (excess factor 21), so the CCO alone gives 64 uVrms, and the
       bench's weak-inversion Vchar of 2nkT/q also drops gamma.
     - high
     - Not in this build. The rework of row 2 took Vchar = 2 (ID/gm) / gamma from the ring NMOS's
       own operating point and .noise at half the swing (0.115 V at tt) and gave idle totals of
       48.7, 50.1 and 43.2 uVrms at tt, slow and fast, with 44.6, 45.7 and 40.0 uVrms from the
       CCOs against a 35 uVrms budget. Open.
     - noise row at every corner (unmet, listed)
   * - 6
     - The bias noise at a code is a gain noise: 63.5 uVrms at code 2, about 44 uVrms at the rms
       code of the -3 dBFS tone, which alone holds SNDR under 68 dB.
     - high
     - Not in this build. In the rework an NMOS-input amplifier gave 4.7, 36.0 and 56.5 uVrms at
       the tone's rms code at tt, slow and fast, and the tt figure moved from 38.9 to 4.7 uVrms
       between two builds with the same noise sources, because .noise linearises the oscillating
       replica at the instant its pre-run ends. Open, with the estimate itself.
     - pending (noise_reference)
   * - 7
     - A ring at a higher Vcco draws current from the input at its 0.6 V common mode, so the
       replica must carry the input common-mode current to hold f0 (16.7 MHz at slow against
       16.5).
     - medium
     - In the rework, resistors of 36 Rin from each input into the replica top and into the set
       resistor held f0 at 19.5, 17.1 and 22.5 MHz. Idac then absorbs (0.6 V - Vcco) / Rin, +19
       uA a CCO at fast and -10 uA at slow, so Idac fell to 4.72 uA at fast (the bias_idac row
       needs 5) and the full-scale code spread from 2.33 to 5.58. Holding f0 and the full-scale
       code together needs Vcco near 0.6 V at every corner or another return for the
       common-mode current. The rework was not taken, because it broke the met bias_idac row at
       fast and moved the full-scale code far outside its window. Open.
     - cco_f0 and bias_idac rows at every corner; pending (replica_input_current)
   * - 8
     - The README described the design as changes against a document outside the project.
     - low
     - The README describes the design as it is (Design notes).
     - README

Faults of the corner work
-------------------------

The landed build was read again as netlists, benches and measurement code, independently of its
design, and the slow and fast nominal points were run with the bench's earlier setting (reltol 1e-4,
0.25 ns ceiling, a stopped run remade once at trtol 5).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - At the fast corner the loop could not be simulated: the start-up run stopped with
       'Timestep too small' at 0.167 us and again at 0.254 us when remade at trtol 5, and the
       prefix and the +0.8 FS level run stopped as well.
     - high
     - Every transient runs in 8-cycle segments, each continuing from the node state that the
       one before it saved. A segment that stops is remade from the same state with the next
       setting of reltol=1e-4 with trtol 20, 18, default and 1 (KLU), and the next segment goes
       back to the first. The first 16 cycles after power-up use a 0.15 ns ceiling.
     - loop bench at every point in CI, which prints each run's remade segments and CPU-s a
       cycle
   * - 2
     - end_run counted a sampler count of 9, which an fH of at most 7.11 MHz never gives, and the
       count at floor(18 fH / fs) alone missed an SRO held at fH that counts one more every few
       cycles (5, 1 and 1 cycles at tt, slow and fast for a loop held in overload for 81 cycles).
     - medium
     - The end of range is a count at or above floor(18 fH / fs), with fH simulated by the loop
       bench at the same corner, and the end_run row takes that figure.
     - end_run row; measurement tests with an SRO held at fH (counts of 7 and 8 by turns)
   * - 3
     - The noise bench referred the CCO's frequency noise through Rin and the source resistance
       alone, while an input voltage also drops across the ring's own slope r_ring = dVcco/dI
       (1.84 kohm at tt), so the CCO term read 18% low.
     - medium
     - Hz/V at the input is K_ring / (Rin + Rsource + r_ring), and the bench prints r_ring.
     - noise row at every corner (unmet, listed)
   * - 4
     - The chop's word swap restarts each DAC half's unit rotation at the other SRO's tap, an
       unshaped error every 16 clocks of 13 to 23 uVrms in band at a unit sigma of 0.3%.
     - medium
     - The model must carry each unit's current and the word swap; the DAC unit error is
       budgeted at 10 uVrms.
     - the model carries the 18 unit currents of the extracted array's mismatch run and the word
       swap, and the sndr row takes them (unmet, listed)
   * - 5
     - The bias loop's phase margin fell back to 76 degrees when the dip after the load step lay
       outside its fixed window (kick_dip_mv -0.48 at tt), so the row could not fail.
     - medium
     - The dip was taken anywhere after the step, but at tt and fast the loop settles without a
       dip and at slow it does not recover from the step. The margin is now read from the loop
       gain at vbp (Blackman's closed-loop and dead impedances), and a failed measure prints no
       figure.
     - bias_pm row at every corner, now read from the loop gain at vbp with the inputs held at their settled values (85, 89 and 87 degrees at
       tt, slow and fast); the kick is gone
   * - 6
     - The SRO taps alternate by 32% at fast, which costs about 5 dB of SQNR in a phase-domain
       model (64.6 against 70.1 dB with even taps).
     - medium
     - The model takes the 18 tap-crossing phases from the sro bench at each corner.
     - sro_spacing row (unmet, listed); the model takes the characterised crossings, and the
       noiseless model at tt gives 68.9 dB with them against 69.0 dB with even taps and equal
       units
   * - 7
     - The bias noise came from .noise on the oscillating replica at the instant its pre-run
       ended: 38.9 and 4.7 uVrms at tt from two builds with the same sources, 445 uVrms at slow
       with the extracted array.
     - high
     - The noise bench estimates the bias (vbp) noise from .noise at eight operating points spread
       over one replica period, averages their powers, scales the average from code 2 to the rms
       code of the -3 dBFS tone, and labels the figure as an estimate (noise.reference_uvrms). The
       same estimate from the even and from the odd phases alone, two independent sets of instants
       at which a pre-run ends, is printed as a ratio (noise.reference_repeat_ratio):
       1.04 at tt, 3.63 at slow and 3.33 at fast in the clean-clone .ci/run of commit af0a4c9, so
       the estimate repeats within 10% at tt only and stays open at slow and fast
     - noise_reference row at every corner (unmet, listed)

Faults of the model build
-------------------------

The build with the model, the spectrum procedure, the decimator and the datasheet was read again
as netlists, benches, model and measurement code, independently of its design. The spectrum
procedure and the short-window level estimate were run on records with known answers, the model
against the phase-domain loop of the earlier reviews, and the ring NMOS alone at its switching
bias at each corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The SFDR took the largest 15-bin lobe outside the signal as the spur, noise included. A
       model with nothing in it that can distort read 75.5 to 79.1 dB over five seeds, the
       "spur" always the shaped noise at 194 to 246 kHz.
     - high
     - A lobe counts as a spur only when, after the median of the lobes beside it is taken out,
       three times that floor is left. The SFDR is the signal over the larger of the largest spur
       and four times the highest floor in the band, the largest spur that could go unfound, and
       the bench prints whether that limit set it (sfdr_bound). The tone record is 2^18 points, so
       a lobe of noise alone sits 6 dB lower against the signal than at 2^16.
     - sfdr row; spectrum tests: a tone in shaped noise with no spur (a listed miss at its seed,
       where a chance lobe stands 3.35 times its floor, 41 dB under the limit), a 6 dB spur over
       white noise found in 15 of 16 draws within 0.63 dB, a -85 dBc HD3 at 2^18 read at
       85.05 dB, a harmonic and another spur in both orders
   * - 2
     - The noise bench and the model's diffusion took Vchar = max((V/2 - Vt)/gamma, 2nkT/q)
       with Vt from a stand-in device, and the clamp dropped 1/gamma.
     - high
     - Vchar = 2 (ID/gm) / gamma of the ring's own NMOS at half the swing, with ID and gm from the
       device and gamma from its white drain noise in .noise, in the noise bench and in the
       model's characterisation. The PMOS is printed beside it, and the CCO term with both
       devices averaged as 1/Vchar.
     - noise row (unmet, listed); characterisation tests: a weak-inversion device gives 4kT/q,
       a square-law one the overdrive over gamma
   * - 3
     - The reference noise row and the model's gain noise took the bias thermal noise alone, and
       the DAC unit flicker was in neither.
     - high
     - The noise_reference row counts the bias thermal and flicker noise at the tone's rms code.
       The model's gain noise carries a 1/f part fitted to the vbp .noise density, and each DAC
       unit its own seeded 1/f current fitted to .noise of a unit at its operating point, which
       rides with the unit through the rotation and the chop.
     - noise_reference row (unmet, listed); model sndr row; model noise tests: slope within 0.1
       and level within 1 dB over three decades of 2^20-sample sequences, a level off by a factor
       of two fails
   * - 4
     - The README's noise table named one run and held the figures of another.
     - medium
     - The tables are written from the run that they name.
     - README against the named run
   * - 5
     - The short-window level estimate did not check its fitted delay: fed the phase list one edge
       early, it fitted about one period and returned up to 0.76% FS of error.
     - medium
     - A fitted DAC delay outside -0.05 to 0.5 of a period fails the level. The 160-cycle
       transistor records fit 0.067 to 0.078.
     - measurement tests with the phase list one edge early and one edge late
   * - 6
     - cco_pair.sp and dac.sp took Idac and Vcco from a table of other benches' figures chosen by
       supply, so at a crossing they took another corner's.
     - medium
     - The cco_pair deck runs the bias block with the array as its load in the same deck and takes
       Idac and Vcco from it at its own corner and supply; the dac deck runs the bias block and a
       ring first, then the array at that vbp and top voltage (alter), so no figure comes from
       another bench.
     - cco_pair_mismatch and dac_matching rows at every corner; signoff sim at the fast corner
       with a 1.08 V supply on the benches' branch: cco_pair found Idac 6.75 to 6.98 uA and Vcco
       0.440 to 0.444 V (sigma 0.280%), the dac bench units of 6.72 to 6.97 uA (spread 0.276 to
       0.371%)
   * - 7
     - The PFD bench drove ideal 100 ps pulses with no source impedance, and the model's DAC delay
       was a fixed 0.5 ns.
     - medium
     - The PFD bench drives its inputs through the CCO's own level shifter and output inverter,
       from sources shaped like the ring's taps at the corner (swing, edges, period and the
       output stage's delay from a first run of the bias block, the array and both CCOs), at a
       0.1 ns step ceiling. The model's DAC delay comes from a block run at the bench's corner
       and sample (clock through sampler A, the word select and a steering pair): 0.0133 of a
       period, 0.83 ns, at tt.
     - pfd rows at every corner (16.28, 10.89 and 14.76 ps of width error at tt, slow and fast in
       the clean-clone .ci/run of a33ec1f; a 0.05 ns ceiling gave 7.3 ps at tt, so these err
       high); the model bench prints dac_delay_periods at every point; characterisation tests
       of the delay reading
   * - 8
     - The level windows were read over 8 cycles with an estimate whose error on transistor
       records was unknown.
     - medium
     - The 160-cycle level runs at typical were run on the current build, and each record was
       also read in fifteen 8-cycle windows as the points read a level: the largest difference
       from the same record's 128-cycle reading was 0.186% FS, against the 0.33% bound.
     - make levels-typ (README, Loop at every point)
   * - 9
     - Every .noise sweep of the project, written dec 10 from 1 Hz to 250 kHz, stopped at its last
       grid point below 250 kHz, 199.5 kHz, so each white term read about 11% low in rms (found
       while building fix 2).
     - medium
     - Every sweep starts at 250 kHz / 10^5.4, where its grid meets 250 kHz.
     - noise row and the model's input and gain noise; the noise bench at tt moved Rin from 8.0
       to 8.9 and the DAC units from 20.2 to 22.6 uVrms
