Marvix datasheet
================

Marvix is a second-order continuous-time delta-sigma modulator built from oscillators alone, on
IHP SG13G2 with sg13_lv devices at 1.2 V. It converts a ±0.4 V differential input about a 0.6 V
common mode at 16 MHz for a 250 kHz band (an oversampling ratio of 32), and delivers a code from −9
to +9 each clock. Two current-controlled oscillators (CCOs) form the first integrator, a tri-state
phase-frequency detector (PFD) compares their phases, and two switched ring oscillators (SROs) form
the second integrator and the quantizer. The PMOS NRZ feedback DAC is also the bias of the CCOs:
its 18 units, each carrying Idac, are steered between the two CCO top nodes, so the current that
carries the feedback sets the CCO centre frequency as well, and no separate CCO bias source exists.
A constant-frequency bias sets Idac from a replica of the CCO ring, so the centre frequency follows
the product of resistance and capacitance rather than the device corners.

The modulator is simulated at transistor level, with every block from its schematic except the
DAC array, which is drawn and simulated from its extracted netlist. The SNDR, SFDR, DR and
stability rows come from a real-number SystemVerilog model of the loop, whose figures are taken
from block simulations at the same corner and mismatch sample. A sinc3 decimator in synthesisable
SystemVerilog follows the modulator and reduces its 16 MS/s codes to 2 MS/s words.

Operation
---------

::

    vinp --Rin--+--[CCO_P]--level shifter--+            +--UP--> SRO_A --ph[8:0]--> sampler --dp--+
                |                          +--> PFD ----+                                         |
    vinn --Rin--+--[CCO_N]--level shifter--+            +--DN--> SRO_B --ph[8:0]--> sampler --dm--+
                ^                                                                                 |
                |      DAC: 18 PMOS units of Idac, half A and half B         chop: word select    |
                +----- (lines swapped with the chop phase) <---- a, a_b, b, b_b <-- and phase  <--+
                       vbp from the replica bias (constant frequency)

The input current (vin − Vcco) / Rin adds to the DAC current at each CCO top node, and each CCO's
frequency follows its top-node current. The PFD compares one tap of each CCO, so the widths of its
UP and DN pulses carry the phase difference of the two rings, which integrates the input once.
UP switches SRO_A and DN switches SRO_B between a low frequency fL and a high frequency fH, so the
phase of each SRO integrates a second time. Each sampler holds its ring's nine taps at the rising
clock edge and forms the exclusive OR with the previous sample, so the count of ones in its word is
the ring's phase advance in the clock period.

Bit i of a sampler word steers unit i of one DAC half. A unit of the DP half whose bit is high
feeds CCO_N, and a unit of the DM half whose bit is high feeds CCO_P, so CCO_P receives
Idac (9 − DP + DM) and CCO_N receives Idac (9 + DP − DM), where DP and DM are the counts of the two
words. Because the XOR pattern
rotates around each ring, every unit of a half is used in turn and the mismatch within a half is
shaped to first order.

Every 16 clocks the chop phase toggles. SRO_A keeps UP and SRO_B keeps DN, while at the same clock
edge the chop cell exchanges the words that steer the two halves and the halves' output lines are
exchanged between the CCOs. Each half therefore alternates between the DP and DM roles, and the
mismatch between the halves is moved to fs/32 and its harmonics, out of the band. The code of a
cycle is y = count(a) − count(b) with chop low and count(b) − count(a) with chop high, positive
for positive vinp − vinn. Note that at each toggle a half takes the other ring's word, so its unit
rotation restarts at that ring's tap and leaves an unshaped error every 16 clocks, which the model
must carry unit by unit.

When en is low every ring stops, the bias is off and the samplers, the chop counter and the PFD
are held in reset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vinp, vinn
     - analog in
     - differential input, 0.6 V common mode, ±0.4 V differential full scale
   * - clk
     - in
     - 16 MHz sampling clock, 50% duty
   * - en
     - in
     - enable; low stops every ring, turns the bias off and resets the samplers, the chop and
       the PFD
   * - iref
     - analog in
     - 5 µA reference current, sunk by the bias block
   * - a[8:0], b[8:0]
     - out
     - the words that steer DAC halves A and B in the cycle
   * - chop
     - out
     - the chop phase of the cycle; when it is high, half A carries the DM word
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.08 to 1.32 V, 1.2 V typical
   * - temperature
     - −20 to 85 °C, 27 °C typical
   * - input
     - ±0.4 V differential about 0.6 V, through a source resistance
   * - clock
     - 16 MHz, 50% duty
   * - reference current
     - 5 µA
   * - signal band
     - 250 kHz
   * - trim
     - none

The results are given at three corners of process, supply and temperature. A mismatch sample is a
fixed seed at its corner.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors, capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.08 V
     - −20 °C
     - worst case
   * - fast
     - ff
     - 1.32 V
     - 85 °C
     - best case

Blocks
------

Leaf cells are xschem schematics, and the top level is hand-written SPICE. Blocks are connected
through estimated wire loads (5 to 40 fF a net) in the top level.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - transistors
   * - rin
     - two rppd input resistors of 9.7 kΩ (w 2 µm, l 74.5 µm)
     - 0
   * - cco
     - nine pseudo-differential current-starved stages with quarter-strength cross-coupling, each
       fed from the top node through its own rppd resistor, and a latched level shifter on one
       tap
     - 82
   * - pfd
     - two precharged edge latches, each with its output inverter, and one reset gate that also
       holds the outputs low while en is low
     - 22
   * - sro
     - nine single-ended stages, each starved on both edges by its own legs, with I_L always on
       and I_H switched by ctl
     - 95
   * - sampler
     - nine sample and nine delay sg13g2_dfrbpq_1 and nine sg13g2_xor2_1
     - 670
   * - chop
     - divide-by-32 ripple counter of static transmission-gate flip-flops retimed to the clock,
       and the word select that gives each DAC half its word and complement
     - 276
   * - dac
     - 18 PMOS units (w 6 µm, l 3 µm) with steering pairs, the line-swap switches and dummies,
       drawn common-centroid
     - 66
   * - bias
     - replica of the CCO ring at 1/20, rppd set resistor, amplifier driving vbp with a
       20 µm × 20 µm MIM filter, start-up leak, iref diode and the SRO cascode bias
     - 94

The modulator holds 2,152 transistors, with two instances each of cco, sro and sampler.

The DAC array is a 9 × 5 grid of 5.6 µm × 16.8 µm tiles (57.6 µm × 95.0 µm). The 18 units fill
the inner 7 × 3 tiles with three dummies among them, inside a ring of dummy tiles, and the tile
positions of each half sum to zero about the centre, so both halves share one centroid.

.. image:: dac_layout.png
   :width: 320

Real-number model
-----------------

The model advances the two CCO phases by their frequency curves f(I), which are cubics fitted to
each ring's simulated frequency against its top-node current, and solves each top node's current
through Rin and the ring's own voltage curve. The PFD, the SRO phases switching between fL and fH,
the samplers with their exclusive OR, the chop with its word select and the 18 DAC units follow
event by event, with the tap crossings of each simulated SRO in place of an even eighteenth of a
period. CCO phase diffusion, the input-referred Rin and DAC thermal noise and the bias noise, as a
gain noise on every unit, enter as seeded random sequences. At every corner and mismatch sample the
model bench simulates the blocks (bias, both CCOs, both SROs, the extracted DAC array and the
thermal noise) and runs the model for the rows. The loop bench runs the model at each nominal
point beside the transistors, at −0.8, 0 and +0.8 of full scale, for the model_agreement row.

The stability figure is the largest CCO phase difference at the PFD, in CCO cycles, over the CCO and
SRO gains each at 70%, 100% and 130% of their characterised values, with half a clock of excess
DAC delay, at −0.8 and +0.8 of full scale. DR is the SNDR of a −60 dBFS tone plus 60 dB.

Decimator
---------

The decimator forms the code of each clock from the two sampler words and the chop phase and
filters it by (1 + z⁻¹ + … + z⁻⁷)³, decimating by 8. The filter's gain is 512, so the code range of
±9 gives words of ±4,608 in a 14-bit two's complement output, and every accumulator is 14 bits
wide.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - description
   * - clk
     - in
     - 1
     - the modulator's 16 MHz clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released away from a rising clock edge
   * - a, b
     - in
     - 9 each
     - the sampler words of halves A and B
   * - chop
     - in
     - 1
     - the chop phase of the words' cycle
   * - code
     - out
     - 14
     - the filtered word, −4,608 to +4,608
   * - valid
     - out
     - 1
     - high for one clock with each new word, every 8 clocks

A word is valid after rising edges 7, 15, 23 and so on after reset is released. Its newest sample
was registered 4 edges before valid rises, so the latency is 4 clocks plus the filter's group
delay of 10.5 samples. The decimator is placed and routed by the stock OpenROAD flow for
ihp-sg13g2 at 16 MHz, timed at the slow and fast Liberty corners with a 5% derate.

SNDR and SFDR measurement
-------------------------

SNDR and SFDR are measured by ``spectrum::analyse`` (tcl/spectrum.tcl) on a record of codes whose
length is a power of two, 65,536 codes for the rows of the specification. The record is weighted
by a periodic 7-term Blackman-Harris window and transformed. The window's sidelobes lie more than
160 dB below the tone even when the tone falls midway between two bins, as a 20 kHz tone does
(bin 81.92 at 65,536 points and 16 MHz), so no input frequency needs to be placed on a bin centre.
A 4-term Blackman-Harris window was rejected because its sidelobes, summed over the band, limit a
tone midway between bins to 86 dB of SNDR and 89 dB of SFDR, too close to the 78 dB to be shown.
The main lobe spans seven bins to either side of the tone (1.7 kHz).

The powers are scaled so that a tone of amplitude A sums to A²/2 over its main lobe. The signal is
the largest bin in the band, or the bin of the given input frequency, and its power is the sum over
the signal bin and seven bins to either side. DC and the seven bins above it are left out. The
noise and distortion is the sum of every other bin from there to the band edge. Harmonics 2 to 9
are placed at their frequencies folded into the first Nyquist zone, about fs/2 and fs, and the THD
is the sum of the lobes of those that fall in the band. The worst spur is the largest 15-bin lobe
about any local peak of the band outside the signal and DC lobes, harmonic or not, and the SFDR is
the signal over it. A record that is not a power of two from 1,024 to 1,048,576 codes, a code that
is not a number, and a signal lobe less than 20 dB above the median of the 15-bin lobes beside it
(up to 16 on each side) all fail the measurement. The floor is taken beside the signal, not over
the whole band, because the shaped noise rises by several decades from the tone to the band edge.
Without a given input frequency, a tone that lies under the largest noise bins near the band edge
is therefore not found, and the measurement fails. One analysis of 65,536 codes takes about 0.6 CPU-s in tclsh 8.6.

Results
-------

.. results generated by tcl/datasheet.tcl, begin

The tables of this section are generated by tcl/datasheet.tcl (``make datasheet``) from the sign-off
run a33ec1f of signoff/marvix.toml and signoff/dac.toml, and are not edited by hand. The verdicts
are the sign-off command's own. A margin is the distance to the nearest limit in the row's unit,
negative when the figure is outside it. A row without a figure is printed as not run.

.. list-table:: Specification rows at every point
   :header-rows: 1

   * - row
     - point
     - limit
     - figure
     - margin
     - from
     - run
   * - ``function_typ``
     - tt
     - at least 1.2, at most 2.0 FS
     - 1.549
     - 0.3493
     - schematic with the extracted dac
     - a33ec1f
   * - ``function``
     - tt
     - at least 0.8, at most 3.2 FS
     - 1.549
     - 0.7493
     - schematic with the extracted dac
     - a33ec1f
   * - ``function``
     - slow
     - at least 0.8, at most 3.2 FS
     - 1.317
     - 0.5171
     - schematic with the extracted dac
     - a33ec1f
   * - ``function``
     - fast
     - at least 0.8, at most 3.2 FS
     - 1.838
     - 1.038
     - schematic with the extracted dac
     - a33ec1f
   * - ``offset_typ``
     - tt
     - at least -1, at most 1 % FS
     - -0.2239
     - 0.7761
     - schematic with the extracted dac
     - a33ec1f
   * - ``bow_typ``
     - tt
     - at least -1, at most 1 % FS
     - 0.1459
     - 0.8541
     - schematic with the extracted dac
     - a33ec1f
   * - ``offset``
     - tt sample 1
     - at least -2, at most 2 % FS
     - 0.6827
     - 1.317
     - schematic with the extracted dac
     - a33ec1f
   * - ``offset``
     - tt sample 2
     - at least -2, at most 2 % FS
     - 0.7373
     - 1.263
     - schematic with the extracted dac
     - a33ec1f
   * - ``offset``
     - slow sample 1
     - at least -2, at most 2 % FS
     - 0.4972
     - 1.503
     - schematic with the extracted dac
     - a33ec1f
   * - ``offset``
     - slow sample 2
     - at least -2, at most 2 % FS
     - 0.7809
     - 1.219
     - schematic with the extracted dac
     - a33ec1f
   * - ``offset``
     - fast sample 1
     - at least -2, at most 2 % FS
     - 0.9957
     - 1.004
     - schematic with the extracted dac
     - a33ec1f
   * - ``offset``
     - fast sample 2
     - at least -2, at most 2 % FS
     - 0.9288
     - 1.071
     - schematic with the extracted dac
     - a33ec1f
   * - ``bow``
     - tt sample 1
     - at least -1.5, at most 1.5 % FS
     - 0.4828
     - 1.017
     - schematic with the extracted dac
     - a33ec1f
   * - ``bow``
     - tt sample 2
     - at least -1.5, at most 1.5 % FS
     - 0.1646
     - 1.335
     - schematic with the extracted dac
     - a33ec1f
   * - ``bow``
     - slow sample 1
     - at least -1.5, at most 1.5 % FS
     - 0.7221
     - 0.7779
     - schematic with the extracted dac
     - a33ec1f
   * - ``bow``
     - slow sample 2
     - at least -1.5, at most 1.5 % FS
     - 0.03411
     - 1.466
     - schematic with the extracted dac
     - a33ec1f
   * - ``bow``
     - fast sample 1
     - at least -1.5, at most 1.5 % FS
     - 0.2787
     - 1.221
     - schematic with the extracted dac
     - a33ec1f
   * - ``bow``
     - fast sample 2
     - at least -1.5, at most 1.5 % FS
     - -0.05377
     - 1.446
     - schematic with the extracted dac
     - a33ec1f
   * - ``end_run``
     - tt sample 1
     - at most 8 cycles
     - 0
     - 8
     - schematic with the extracted dac
     - a33ec1f
   * - ``end_run``
     - tt sample 2
     - at most 8 cycles
     - 0
     - 8
     - schematic with the extracted dac
     - a33ec1f
   * - ``end_run``
     - slow sample 1
     - at most 8 cycles
     - 0
     - 8
     - schematic with the extracted dac
     - a33ec1f
   * - ``end_run``
     - slow sample 2
     - at most 8 cycles
     - 0
     - 8
     - schematic with the extracted dac
     - a33ec1f
   * - ``end_run``
     - fast sample 1
     - at most 8 cycles
     - 0
     - 8
     - schematic with the extracted dac
     - a33ec1f
   * - ``end_run``
     - fast sample 2
     - at most 8 cycles
     - 0
     - 8
     - schematic with the extracted dac
     - a33ec1f
   * - ``gain_error``
     - tt sample 1
     - reported
     - -2.505
     - –
     - schematic with the extracted dac
     - a33ec1f
   * - ``gain_error``
     - tt sample 2
     - reported
     - -3.409
     - –
     - schematic with the extracted dac
     - a33ec1f
   * - ``gain_error``
     - slow sample 1
     - reported
     - -17.38
     - –
     - schematic with the extracted dac
     - a33ec1f
   * - ``gain_error``
     - slow sample 2
     - reported
     - -18.07
     - –
     - schematic with the extracted dac
     - a33ec1f
   * - ``gain_error``
     - fast sample 1
     - reported
     - 16.12
     - –
     - schematic with the extracted dac
     - a33ec1f
   * - ``gain_error``
     - fast sample 2
     - reported
     - 14.52
     - –
     - schematic with the extracted dac
     - a33ec1f
   * - ``startup_rings``
     - tt
     - at least 4 rings
     - 4
     - 0
     - schematic with the extracted dac
     - a33ec1f
   * - ``startup_rings``
     - slow
     - at least 4 rings
     - 4
     - 0
     - schematic with the extracted dac
     - a33ec1f
   * - ``startup_rings``
     - fast
     - at least 4 rings
     - 4
     - 0
     - schematic with the extracted dac
     - a33ec1f
   * - ``startup_settle``
     - tt
     - at least -2, at most 2 % FS
     - -0.2161
     - 1.784
     - schematic with the extracted dac
     - a33ec1f
   * - ``startup_settle``
     - slow
     - at least -2, at most 2 % FS
     - 0.05416
     - 1.946
     - schematic with the extracted dac
     - a33ec1f
   * - ``startup_settle``
     - fast
     - at least -2, at most 2 % FS
     - 0.05387
     - 1.946
     - schematic with the extracted dac
     - a33ec1f
   * - ``model_agreement``
     - tt
     - at most 1 % FS
     - 0.5599
     - 0.4401
     - schematic with the extracted dac
     - a33ec1f
   * - ``model_agreement``
     - slow
     - at most 1 % FS
     - 0.7332
     - 0.2668
     - schematic with the extracted dac
     - a33ec1f
   * - ``model_agreement``
     - fast
     - at most 1 % FS
     - 0.361
     - 0.639
     - schematic with the extracted dac
     - a33ec1f
   * - ``power``
     - tt
     - at most 250 uW
     - 227.5
     - 22.52
     - schematic with the extracted dac
     - a33ec1f
   * - ``noise``
     - tt
     - at most 60 uVrms
     - 60.16
     - -0.16
     - schematic with the extracted dac, estimate
     - a33ec1f
   * - ``noise``
     - slow
     - at most 60 uVrms
     - 64.74
     - -4.74
     - schematic with the extracted dac, estimate
     - a33ec1f
   * - ``noise``
     - fast
     - at most 60 uVrms
     - 59.73
     - 0.27
     - schematic with the extracted dac, estimate
     - a33ec1f
   * - ``sndr``
     - tt sample 1
     - at least 68 dB
     - 64.11
     - -3.89
     - model
     - a33ec1f
   * - ``sndr``
     - tt sample 2
     - at least 68 dB
     - 64.48
     - -3.52
     - model
     - a33ec1f
   * - ``sndr``
     - tt sample 3
     - at least 68 dB
     - 64.83
     - -3.17
     - model
     - a33ec1f
   * - ``sndr``
     - slow sample 1
     - at least 68 dB
     - 59.2
     - -8.8
     - model
     - a33ec1f
   * - ``sndr``
     - slow sample 2
     - at least 68 dB
     - 63.89
     - -4.11
     - model
     - a33ec1f
   * - ``sndr``
     - slow sample 3
     - at least 68 dB
     - 64.85
     - -3.15
     - model
     - a33ec1f
   * - ``sndr``
     - fast sample 1
     - at least 68 dB
     - 64.8
     - -3.2
     - model
     - a33ec1f
   * - ``sndr``
     - fast sample 2
     - at least 68 dB
     - 64.57
     - -3.43
     - model
     - a33ec1f
   * - ``sndr``
     - fast sample 3
     - at least 68 dB
     - 65.54
     - -2.46
     - model
     - a33ec1f
   * - ``sfdr``
     - tt sample 1
     - at least 78 dB
     - 79.6
     - 1.6
     - model
     - a33ec1f
   * - ``sfdr``
     - tt sample 2
     - at least 78 dB
     - 76.74
     - -1.26
     - model
     - a33ec1f
   * - ``sfdr``
     - tt sample 3
     - at least 78 dB
     - 80.65
     - 2.65
     - model
     - a33ec1f
   * - ``sfdr``
     - slow sample 1
     - at least 78 dB
     - 73.43
     - -4.57
     - model
     - a33ec1f
   * - ``sfdr``
     - slow sample 2
     - at least 78 dB
     - 78.57
     - 0.57
     - model
     - a33ec1f
   * - ``sfdr``
     - slow sample 3
     - at least 78 dB
     - 79.16
     - 1.16
     - model
     - a33ec1f
   * - ``sfdr``
     - fast sample 1
     - at least 78 dB
     - 78.58
     - 0.58
     - model
     - a33ec1f
   * - ``sfdr``
     - fast sample 2
     - at least 78 dB
     - 76.02
     - -1.98
     - model
     - a33ec1f
   * - ``sfdr``
     - fast sample 3
     - at least 78 dB
     - 81.56
     - 3.56
     - model
     - a33ec1f
   * - ``stability``
     - tt
     - at most 0.9 cycles
     - 730.2
     - -729.3
     - model
     - a33ec1f
   * - ``stability``
     - slow
     - at most 0.9 cycles
     - 694.1
     - -693.2
     - model
     - a33ec1f
   * - ``stability``
     - fast
     - at most 0.9 cycles
     - 0.9964
     - -0.0964
     - model
     - a33ec1f
   * - ``sndr_stretch``
     - tt sample 1
     - at least 72 dB (stretch)
     - 64.11
     - -7.89
     - model
     - a33ec1f
   * - ``sndr_stretch``
     - tt sample 2
     - at least 72 dB (stretch)
     - 64.48
     - -7.52
     - model
     - a33ec1f
   * - ``sndr_stretch``
     - tt sample 3
     - at least 72 dB (stretch)
     - 64.83
     - -7.17
     - model
     - a33ec1f
   * - ``sndr_stretch``
     - slow sample 1
     - at least 72 dB (stretch)
     - 59.2
     - -12.8
     - model
     - a33ec1f
   * - ``sndr_stretch``
     - slow sample 2
     - at least 72 dB (stretch)
     - 63.89
     - -8.11
     - model
     - a33ec1f
   * - ``sndr_stretch``
     - slow sample 3
     - at least 72 dB (stretch)
     - 64.85
     - -7.15
     - model
     - a33ec1f
   * - ``sndr_stretch``
     - fast sample 1
     - at least 72 dB (stretch)
     - 64.8
     - -7.2
     - model
     - a33ec1f
   * - ``sndr_stretch``
     - fast sample 2
     - at least 72 dB (stretch)
     - 64.57
     - -7.43
     - model
     - a33ec1f
   * - ``sndr_stretch``
     - fast sample 3
     - at least 72 dB (stretch)
     - 65.54
     - -6.46
     - model
     - a33ec1f
   * - ``dr_stretch``
     - tt sample 1
     - at least 74 dB (stretch)
     - 67.72
     - -6.28
     - model
     - a33ec1f
   * - ``dr_stretch``
     - tt sample 2
     - at least 74 dB (stretch)
     - 67.35
     - -6.65
     - model
     - a33ec1f
   * - ``dr_stretch``
     - tt sample 3
     - at least 74 dB (stretch)
     - 69.22
     - -4.78
     - model
     - a33ec1f
   * - ``dr_stretch``
     - slow sample 1
     - at least 74 dB (stretch)
     - 66.76
     - -7.24
     - model
     - a33ec1f
   * - ``dr_stretch``
     - slow sample 2
     - at least 74 dB (stretch)
     - 68.11
     - -5.89
     - model
     - a33ec1f
   * - ``dr_stretch``
     - slow sample 3
     - at least 74 dB (stretch)
     - 69.09
     - -4.91
     - model
     - a33ec1f
   * - ``dr_stretch``
     - fast sample 1
     - at least 74 dB (stretch)
     - 69.22
     - -4.78
     - model
     - a33ec1f
   * - ``dr_stretch``
     - fast sample 2
     - at least 74 dB (stretch)
     - 69.29
     - -4.71
     - model
     - a33ec1f
   * - ``dr_stretch``
     - fast sample 3
     - at least 74 dB (stretch)
     - 70.26
     - -3.74
     - model
     - a33ec1f
   * - ``logic_bench``
     - tt
     - at most 0
     - 0
     - 0
     - configured
     - a33ec1f
   * - ``logic_reset``
     - tt
     - at most 0
     - 0
     - 0
     - configured
     - a33ec1f
   * - ``flow_setup``
     - tt
     - at least 0 ns
     - 45.48
     - 45.48
     - configured
     - a33ec1f
   * - ``flow_hold``
     - tt
     - at least 0 ns
     - 0.0978
     - 0.0978
     - configured
     - a33ec1f
   * - ``flow_routing``
     - tt
     - at most 0
     - 0
     - 0
     - configured
     - a33ec1f
   * - ``dac_matching``
     - tt sample 1
     - at most 1.0 % of mean
     - 0.3834
     - 0.6166
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - tt sample 2
     - at most 1.0 % of mean
     - 0.3343
     - 0.6657
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - tt sample 3
     - at most 1.0 % of mean
     - 0.2977
     - 0.7023
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - tt sample 4
     - at most 1.0 % of mean
     - 0.2847
     - 0.7153
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - tt sample 5
     - at most 1.0 % of mean
     - 0.3192
     - 0.6808
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - slow sample 1
     - at most 1.0 % of mean
     - 0.4096
     - 0.5904
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - slow sample 2
     - at most 1.0 % of mean
     - 0.3617
     - 0.6383
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - slow sample 3
     - at most 1.0 % of mean
     - 0.3224
     - 0.6776
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - slow sample 4
     - at most 1.0 % of mean
     - 0.3124
     - 0.6876
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - slow sample 5
     - at most 1.0 % of mean
     - 0.3475
     - 0.6525
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - fast sample 1
     - at most 1.0 % of mean
     - 0.3664
     - 0.6336
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - fast sample 2
     - at most 1.0 % of mean
     - 0.3197
     - 0.6803
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - fast sample 3
     - at most 1.0 % of mean
     - 0.2848
     - 0.7152
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - fast sample 4
     - at most 1.0 % of mean
     - 0.2707
     - 0.7293
     - extracted layout
     - a33ec1f
   * - ``dac_matching``
     - fast sample 5
     - at most 1.0 % of mean
     - 0.306
     - 0.694
     - extracted layout
     - a33ec1f

.. list-table:: Block rows of the project
   :header-rows: 1

   * - row
     - point
     - limit
     - figure
     - margin
     - from
     - run
   * - ``cco_pair_mismatch``
     - tt sample 1
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - tt sample 2
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - tt sample 3
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - tt sample 4
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - tt sample 5
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - slow sample 1
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - slow sample 2
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - slow sample 3
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - slow sample 4
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - slow sample 5
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - fast sample 1
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - fast sample 2
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - fast sample 3
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - fast sample 4
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - fast sample 5
     - at most 0.13 %
     - not run
     - –
     - –
     - a33ec1f
   * - ``cco_pair_mismatch``
     - tt, sigma of 5 samples
     - at most 0.13 %
     - 0.2637
     - -0.1337
     - schematic
     - a33ec1f
   * - ``pfd_transfer``
     - tt
     - at most 25 ps
     - 16.28
     - 8.723
     - schematic with the extracted dac
     - a33ec1f
   * - ``pfd_transfer``
     - slow
     - at most 25 ps
     - 10.89
     - 14.11
     - schematic with the extracted dac
     - a33ec1f
   * - ``pfd_transfer``
     - fast
     - at most 25 ps
     - 14.76
     - 10.24
     - schematic with the extracted dac
     - a33ec1f
   * - ``pfd_reset``
     - tt
     - at least 0.9 of vdd
     - 1.006
     - 0.1058
     - schematic with the extracted dac
     - a33ec1f
   * - ``pfd_reset``
     - slow
     - at least 0.9 of vdd
     - 1.001
     - 0.1013
     - schematic with the extracted dac
     - a33ec1f
   * - ``pfd_reset``
     - fast
     - at least 0.9 of vdd
     - 0.9177
     - 0.01765
     - schematic with the extracted dac
     - a33ec1f
   * - ``pfd_disabled``
     - tt
     - at most 0.1 V
     - 6.076e-05
     - 0.09994
     - schematic with the extracted dac
     - a33ec1f
   * - ``pfd_disabled``
     - slow
     - at most 0.1 V
     - 4.561e-05
     - 0.09995
     - schematic with the extracted dac
     - a33ec1f
   * - ``pfd_disabled``
     - fast
     - at most 0.1 V
     - 5.496e-05
     - 0.09995
     - schematic with the extracted dac
     - a33ec1f
   * - ``cco_f0``
     - tt
     - at least 16.5, at most 23.75 MHz
     - 19.19
     - 2.691
     - schematic
     - a33ec1f
   * - ``cco_f0``
     - slow
     - at least 16.5, at most 23.75 MHz
     - 16.71
     - 0.2078
     - schematic
     - a33ec1f
   * - ``cco_f0``
     - fast
     - at least 16.5, at most 23.75 MHz
     - 23.22
     - 0.5316
     - schematic
     - a33ec1f
   * - ``cco_gain``
     - tt
     - at least 0.61, at most 0.83 MHz
     - 0.8963
     - -0.06634
     - schematic
     - a33ec1f
   * - ``cco_gain``
     - slow
     - at least 0.61, at most 0.83 MHz
     - 0.9312
     - -0.1012
     - schematic
     - a33ec1f
   * - ``cco_gain``
     - fast
     - at least 0.61, at most 0.83 MHz
     - 0.85
     - -0.01998
     - schematic
     - a33ec1f
   * - ``sro_fl``
     - tt
     - at least 0.5, at most 1.5 MHz
     - 1.233
     - 0.2666
     - schematic
     - a33ec1f
   * - ``sro_fl``
     - slow
     - at least 0.5, at most 1.5 MHz
     - 1.132
     - 0.3681
     - schematic
     - a33ec1f
   * - ``sro_fl``
     - fast
     - at least 0.5, at most 1.5 MHz
     - 1.284
     - 0.2161
     - schematic
     - a33ec1f
   * - ``sro_fh``
     - tt
     - at most 7.11 MHz
     - 6.915
     - 0.195
     - schematic
     - a33ec1f
   * - ``sro_fh``
     - slow
     - at most 7.11 MHz
     - 6.652
     - 0.4576
     - schematic
     - a33ec1f
   * - ``sro_fh``
     - fast
     - at most 7.11 MHz
     - 6.35
     - 0.76
     - schematic
     - a33ec1f
   * - ``sro_gain``
     - tt
     - at least 4.62, at most 8.58
     - 6.392
     - 1.772
     - schematic
     - a33ec1f
   * - ``sro_gain``
     - slow
     - at least 4.62, at most 8.58
     - 6.211
     - 1.591
     - schematic
     - a33ec1f
   * - ``sro_gain``
     - fast
     - at least 4.62, at most 8.58
     - 5.699
     - 1.079
     - schematic
     - a33ec1f
   * - ``sro_idle_count``
     - tt
     - at least 1.15, at most 1.85
     - 1.388
     - 0.2376
     - schematic
     - a33ec1f
   * - ``sro_idle_count``
     - slow
     - at least 1.15, at most 1.85
     - 1.273
     - 0.1234
     - schematic
     - a33ec1f
   * - ``sro_idle_count``
     - fast
     - at least 1.15, at most 1.85
     - 1.444
     - 0.2944
     - schematic
     - a33ec1f
   * - ``sro_low``
     - tt
     - at least 0.1 V
     - 0.5942
     - 0.4942
     - schematic
     - a33ec1f
   * - ``sro_low``
     - slow
     - at least 0.1 V
     - 0.5421
     - 0.4421
     - schematic
     - a33ec1f
   * - ``sro_low``
     - fast
     - at least 0.1 V
     - 0.6461
     - 0.5461
     - schematic
     - a33ec1f
   * - ``sro_spacing``
     - tt
     - at most 10 %
     - 18.97
     - -8.972
     - schematic
     - a33ec1f
   * - ``sro_spacing``
     - slow
     - at most 10 %
     - 7.541
     - 2.459
     - schematic
     - a33ec1f
   * - ``sro_spacing``
     - fast
     - at most 10 %
     - 31.7
     - -21.7
     - schematic
     - a33ec1f
   * - ``bias_idac``
     - tt
     - at least 5, at most 10 uA
     - 7.729
     - 2.271
     - schematic
     - a33ec1f
   * - ``bias_idac``
     - slow
     - at least 5, at most 10 uA
     - 8.339
     - 1.661
     - schematic
     - a33ec1f
   * - ``bias_idac``
     - fast
     - at least 5, at most 10 uA
     - 7.138
     - 2.138
     - schematic
     - a33ec1f
   * - ``bias_pm``
     - tt
     - at least 45 deg
     - 85.34
     - 40.34
     - schematic
     - a33ec1f
   * - ``bias_pm``
     - slow
     - at least 45 deg
     - 88.74
     - 43.74
     - schematic
     - a33ec1f
   * - ``bias_pm``
     - fast
     - at least 45 deg
     - 86.83
     - 41.83
     - schematic
     - a33ec1f
   * - ``bias_startup``
     - tt
     - at most 1.875 us
     - 0.6309
     - 1.244
     - schematic
     - a33ec1f
   * - ``bias_startup``
     - slow
     - at most 1.875 us
     - 1.535
     - 0.3405
     - schematic
     - a33ec1f
   * - ``bias_startup``
     - fast
     - at most 1.875 us
     - 0.4823
     - 1.393
     - schematic
     - a33ec1f
   * - ``noise_reference``
     - tt
     - at most 15 uVrms
     - 61.15
     - -46.15
     - schematic with the extracted dac, estimate
     - a33ec1f
   * - ``noise_reference``
     - slow
     - at most 15 uVrms
     - 245.3
     - -230.3
     - schematic with the extracted dac, estimate
     - a33ec1f
   * - ``noise_reference``
     - fast
     - at most 15 uVrms
     - 107.6
     - -92.6
     - schematic with the extracted dac, estimate
     - a33ec1f

.. list-table:: Row definitions and verdicts
   :header-rows: 1

   * - row
     - definition
     - verdict
     - run
   * - ``function_typ``
     - code(+0.8) - code(-0.8) over the nominal full-scale code; 1.6 is ideal
     - met on the schematic
     - a33ec1f
   * - ``function``
     - the modulator converts with the right sign and within a factor of two of its gain, at every corner
     - met on the schematic
     - a33ec1f
   * - ``offset_typ``
     - code(0) over FS
     - met on the schematic
     - a33ec1f
   * - ``bow_typ``
     - (code(+0.8) + code(-0.8) - 2 code(0)) / 2 over FS
     - met on the schematic
     - a33ec1f
   * - ``offset``
     - offset with mismatch, every corner
     - met on the schematic
     - a33ec1f
   * - ``bow``
     - bow with mismatch, every corner
     - met on the schematic
     - a33ec1f
   * - ``end_run``
     - longest run of consecutive cycles, from cycle 48 after en rises, in which either sampler count is at or above floor(18 fH / fs), the count of an SRO held at its fH simulated at the same corner
     - met on the schematic
     - a33ec1f
   * - ``gain_error``
     - FS over the nominal full-scale code, minus one; reported, not bounded
     - measured on the schematic (stretch)
     - a33ec1f
   * - ``startup_rings``
     - CCO and SRO rings that oscillate between cycles 16 and 48 after en rises
     - met on the schematic
     - a33ec1f
   * - ``startup_settle``
     - sinc3-weighted mean code over cycles 48 to 80 after en rises, less the settled value at the same input
     - met on the schematic
     - a33ec1f
   * - ``model_agreement``
     - largest difference between the model's long-run mean code and the transistors' mean code at -0.8, 0 and +0.8 FS
     - met on the schematic
     - a33ec1f
   * - ``power``
     - mean supply power over a level window, excluding the decimator
     - met on the schematic
     - a33ec1f
   * - ``noise``
     - input-referred thermal noise in 250 kHz, estimated from .noise and the ring formula (schematic)
     - missed on the schematic
     - a33ec1f
   * - ``sndr``
     - -3 dBFS 20 kHz tone in 250 kHz, DAC units from the array's mismatch run (model)
     - missed on the schematic
     - a33ec1f
   * - ``sfdr``
     - same condition as sndr (model)
     - missed on the schematic
     - a33ec1f
   * - ``stability``
     - largest CCO phase difference at the PFD over CCO and SRO gains each at -30% and +30% with 0.5 T excess delay, at -0.8 and +0.8 FS (model)
     - missed on the schematic
     - a33ec1f
   * - ``sndr_stretch``
     - sndr_stretch
     - missed on the schematic (stretch)
     - a33ec1f
   * - ``dr_stretch``
     - dr_stretch
     - missed on the schematic (stretch)
     - a33ec1f
   * - ``logic_bench``
     - self-checking bench of the sinc3 decimator around the model
     - met
     - a33ec1f
   * - ``logic_reset``
     - outputs unknown after reset
     - met
     - a33ec1f
   * - ``flow_setup``
     - worst setup slack at the slow and fast corners with a 5% derate
     - met
     - a33ec1f
   * - ``flow_hold``
     - worst hold slack at the slow and fast corners with a 5% derate
     - met
     - a33ec1f
   * - ``flow_routing``
     - detailed-routing violations after the stock flow
     - met
     - a33ec1f
   * - ``cco_pair_mismatch``
     - sigma of the CCO pair's frequency difference at the balanced code, through the drawn DAC array and Rin
     - missed on the schematic
     - a33ec1f
   * - ``pfd_transfer``
     - largest error of the up less dn width against the input phase, from -49.4 to +49.4 ns at 19 MHz; 25 ps is 0.05% of a CCO period
     - met on the schematic
     - a33ec1f
   * - ``pfd_reset``
     - peak of the up and dn pulses at zero phase, so that no dead zone opens
     - met on the schematic
     - a33ec1f
   * - ``pfd_disabled``
     - highest up or dn while en is low and both inputs toggle
     - met on the schematic
     - a33ec1f
   * - ``cco_f0``
     - CCO centre frequency at zero input and balanced code, away from fs and 1.5 fs
     - met on the schematic
     - a33ec1f
   * - ``cco_gain``
     - CCO frequency step for one DAC unit, within 15% of the 0.72 MHz that sets a1 = 0.09
     - missed on the schematic
     - a33ec1f
   * - ``sro_fl``
     - SRO frequency with ctl low
     - met on the schematic
     - a33ec1f
   * - ``sro_fh``
     - SRO frequency with ctl high, at most 8 transitions in a clock
     - met on the schematic
     - a33ec1f
   * - ``sro_gain``
     - 18 (fH - fL) / fs, within 30% of 6.6
     - met on the schematic
     - a33ec1f
   * - ``sro_idle_count``
     - idle SRO count 18 fL / fs, kept away from 1 and 2, where the loop's idle tones fall in band
     - met on the schematic
     - a33ec1f
   * - ``sro_low``
     - the sampler flip-flop's D threshold less the highest low level of a tap
     - met on the schematic
     - a33ec1f
   * - ``sro_spacing``
     - largest deviation of the 18 tap-crossing intervals from an even 1/18 of the period, at fH and fL
     - missed on the schematic
     - a33ec1f
   * - ``bias_idac``
     - DAC unit current set by the replica loop
     - met on the schematic
     - a33ec1f
   * - ``bias_pm``
     - phase margin of the replica loop amplifier
     - met on the schematic
     - a33ec1f
   * - ``bias_startup``
     - time from en rising until Idac is within 1% of its final value (cycle 30)
     - met on the schematic
     - a33ec1f
   * - ``noise_reference``
     - bias (vbp) noise referred to the input at the rms code of the -3 dBFS tone, a gain noise; estimate
     - missed on the schematic
     - a33ec1f
   * - ``dac_matching``
     - standard deviation of the 18 unit currents of one mismatch sample, over their mean; the unit mismatch that the SFDR row is budgeted on
     - met
     - a33ec1f

.. list-table:: Loop bench at every point
   :header-rows: 1

   * - point
     - code +0.8 FS
     - code 0
     - code -0.8 FS
     - span (FS)
     - offset (% FS)
     - bow (% FS)
     - gain error (%)
     - start-up error (% FS)
     - rings
     - end-of-range run (cycles)
     - power (uW)
     - remade segments
     - run
   * - tt nominal
     - 2.128
     - -0.005961
     - -2.132
     - 1.549
     - -0.2239
     - 0.1459
     - -3.168
     - -0.2161
     - 4
     - 0
     - 227.5
     - 1
     - a33ec1f
   * - tt sample 1
     - 2.176
     - 0.0183
     - -2.114
     - 1.56
     - 0.6827
     - 0.4828
     - -2.505
     - –
     - –
     - 0
     - 228
     - 0
     - a33ec1f
   * - tt sample 2
     - 2.149
     - 0.01958
     - -2.101
     - 1.545
     - 0.7373
     - 0.1646
     - -3.409
     - –
     - –
     - 0
     - 228.5
     - 0
     - a33ec1f
   * - slow nominal
     - 1.807
     - 0.0002579
     - -1.815
     - 1.317
     - 0.01139
     - -0.1812
     - -17.68
     - 0.05416
     - 4
     - 0
     - 206
     - 0
     - a33ec1f
   * - slow sample 1
     - 1.845
     - 0.0113
     - -1.79
     - 1.322
     - 0.4972
     - 0.7221
     - -17.38
     - –
     - –
     - 0
     - 205.9
     - 0
     - a33ec1f
   * - slow sample 2
     - 1.821
     - 0.01759
     - -1.784
     - 1.311
     - 0.7809
     - 0.03411
     - -18.07
     - –
     - –
     - 0
     - 205.1
     - 0
     - a33ec1f
   * - fast nominal
     - 2.529
     - 0.0001827
     - -2.527
     - 1.838
     - 0.005783
     - 0.02826
     - 14.89
     - 0.05387
     - 4
     - 0
     - 266.8
     - 0
     - a33ec1f
   * - fast sample 1
     - 2.595
     - 0.0318
     - -2.514
     - 1.858
     - 0.9957
     - 0.2787
     - 16.12
     - –
     - –
     - 0
     - 267.4
     - 0
     - a33ec1f
   * - fast sample 2
     - 2.547
     - 0.02925
     - -2.492
     - 1.832
     - 0.9288
     - -0.05377
     - 14.52
     - –
     - –
     - 0
     - 268.2
     - 0
     - a33ec1f

.. list-table:: Noise and SNDR budget at each nominal corner (estimates)
   :header-rows: 1

   * - term
     - noise bench (uVrms), tt
     - noise bench (uVrms), slow
     - noise bench (uVrms), fast
     - model (uVrms), tt
     - model (uVrms), slow
     - model (uVrms), fast
     - SNDR cost (dB), tt
     - SNDR cost (dB), slow
     - SNDR cost (dB), fast
     - run
   * - CCO_P phase diffusion
     - 38.9
     - 42.1
     - 38.9
     - 39.2
     - 41.9
     - 38.5
     - 0.62
     - 0.94
     - 0.21
     - a33ec1f
   * - CCO_N phase diffusion
     - 38.9
     - 42.1
     - 38.9
     - 38.7
     - 41.3
     - 38.4
     - 0.72
     - 0.67
     - 0.14
     - a33ec1f
   * - Rin thermal
     - 8.9
     - 8.6
     - 9.3
     - –
     - –
     - –
     - –
     - –
     - –
     - a33ec1f
   * - DAC units, thermal
     - 22.6
     - 24.0
     - 21.1
     - –
     - –
     - –
     - –
     - –
     - –
     - a33ec1f
   * - Rin and DAC thermal
     - –
     - –
     - –
     - 24.0
     - 25.0
     - 22.5
     - 0.46
     - 0.44
     - 0.04
     - a33ec1f
   * - DAC unit flicker (noise bench: static, balanced code; model: through the rotation and the chop)
     - 50.5
     - 58.0
     - 43.3
     - 7.5
     - 8.5
     - 7.4
     - -0.03
     - 0.41
     - -0.11
     - a33ec1f
   * - bias thermal at the tone's rms code, a gain noise
     - 29.2
     - 55.0
     - 49.5
     - 29.8
     - 33.8
     - 65.6
     - 0.2
     - 0.64
     - 0.82
     - a33ec1f
   * - bias flicker at the tone's rms code, a gain noise
     - 53.7
     - 239.0
     - 95.6
     - 38.1
     - 44.7
     - 94.8
     - 0.64
     - 0.98
     - 2.29
     - a33ec1f
   * - DAC unit mismatch with the word swap
     - –
     - –
     - –
     - 0.0
     - 0.0
     - 18.6
     - 0.04
     - 0.0
     - -0.0
     - a33ec1f
   * - quantization, noiseless model
     - –
     - –
     - –
     - 76.2
     - 68.5
     - 71.2
     - –
     - –
     - –
     - a33ec1f
   * - every term on
     - –
     - –
     - –
     - 107.8
     - 111.1
     - 145.5
     - –
     - –
     - –
     - a33ec1f

.. results generated by tcl/datasheet.tcl, end

Plots
-----

The curves are those of the model with the block figures that the model bench characterised at
the tt nominal point of the clean-clone .ci/run of commit dfb94f4, and the DC codes of the
transistors are those of the same run's tt nominal loop point. ``make plot-data`` runs the model for
them (the −3 dBFS tone of the SNDR row, twelve tone levels from −60 to −1 dBFS, and nineteen DC
levels from −0.9 to +0.9 of full scale, each over 262,144 clocks after 512 settling clocks, seed 0),
and ``make plots`` draws them.

.. image:: plots/spectrum_tt.png
   :width: 480

.. image:: plots/sndr_level.png
   :width: 480

.. image:: plots/dc_transfer.png
   :width: 480
