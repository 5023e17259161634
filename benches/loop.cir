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

* decimator input load, the input capacitance of sg13g2_inv_1 in the kit's typical library
cload_a0 a0 0 2.9f
cload_a1 a1 0 2.9f
cload_a2 a2 0 2.9f
cload_a3 a3 0 2.9f
cload_a4 a4 0 2.9f
cload_a5 a5 0 2.9f
cload_a6 a6 0 2.9f
cload_a7 a7 0 2.9f
cload_a8 a8 0 2.9f
cload_b0 b0 0 2.9f
cload_b1 b1 0 2.9f
cload_b2 b2 0 2.9f
cload_b3 b3 0 2.9f
cload_b4 b4 0 2.9f
cload_b5 b5 0 2.9f
cload_b6 b6 0 2.9f
cload_b7 b7 0 2.9f
cload_b8 b8 0 2.9f
cload_chop chop 0 2.9f
