* marvix whole-modulator bench circuit, included by the loop bench

xm vinp vinn clk en iref a0 a1 a2 a3 a4 a5 a6 a7 a8 b0 b1 b2 b3 b4 b5 b6 b7 b8 chop vdd 0 marvix

* clock and enable with real edges; the run writes the supply and enable sources, which ramp
* from zero at power-up and hold when a run continues from a saved state
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 0.5n 0.5n {0.5*tcycle-0.5n} {tcycle})
rclock clock_source clk 50
renable enable_source en 1k

* bias reference, drawn from the supply so that it counts in the power
ireference vdd iref 5u

* differential input through the source resistance
rsource_p input_p vinp 100
rsource_n input_n vinn 100

* decimator input load
xload_a0 na0 a0 vdd 0 sg13g2_inv_1
xload_a1 na1 a1 vdd 0 sg13g2_inv_1
xload_a2 na2 a2 vdd 0 sg13g2_inv_1
xload_a3 na3 a3 vdd 0 sg13g2_inv_1
xload_a4 na4 a4 vdd 0 sg13g2_inv_1
xload_a5 na5 a5 vdd 0 sg13g2_inv_1
xload_a6 na6 a6 vdd 0 sg13g2_inv_1
xload_a7 na7 a7 vdd 0 sg13g2_inv_1
xload_a8 na8 a8 vdd 0 sg13g2_inv_1
xload_b0 nb0 b0 vdd 0 sg13g2_inv_1
xload_b1 nb1 b1 vdd 0 sg13g2_inv_1
xload_b2 nb2 b2 vdd 0 sg13g2_inv_1
xload_b3 nb3 b3 vdd 0 sg13g2_inv_1
xload_b4 nb4 b4 vdd 0 sg13g2_inv_1
xload_b5 nb5 b5 vdd 0 sg13g2_inv_1
xload_b6 nb6 b6 vdd 0 sg13g2_inv_1
xload_b7 nb7 b7 vdd 0 sg13g2_inv_1
xload_b8 nb8 b8 vdd 0 sg13g2_inv_1
xload_chop nchop chop vdd 0 sg13g2_inv_1
