* marvix modulator top level

.subckt marvix vinp vinn clk en iref
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 b0 b1 b2 b3 b4 b5 b6 b7 b8 chop vdd vss

* first integrator
xrin vinp vinn topp topn vss rin
xccop topp ccop en vdd vss cco
xccon topn ccon en vdd vss cco
xpfd ccop ccon up dn en vdd vss pfd

* second integrator and quantizer
xsroa up pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 vbn vbc en vdd vss sro
xsrob dn pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 vbn vbc en vdd vss sro
xsampa clk en pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 vdd vss sampler
xsampb clk en pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8 vdd vss sampler

* chop and feedback
xchop clk en dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a_b0 a_b1 a_b2 a_b3 a_b4 a_b5 a_b6 a_b7 a_b8
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b_b0 b_b1 b_b2 b_b3 b_b4 b_b5 b_b6 b_b7 b_b8 chop chop_b vdd vss chop
xdac topp topn a0 a1 a2 a3 a4 a5 a6 a7 a8 b0 b1 b2 b3 b4 b5 b6 b7 b8
+ a_b0 a_b1 a_b2 a_b3 a_b4 a_b5 a_b6 a_b7 a_b8 b_b0 b_b1 b_b2 b_b3 b_b4 b_b5 b_b6 b_b7 b_b8
+ chop chop_b vbp vdd dac
xbias iref en vbp vbn vbc vdd vss bias

* estimated wire load between blocks
xwtopp topp vss cparasitic c=30f
xwtopn topn vss cparasitic c=30f
xwccop ccop vss cparasitic c=5f
xwccon ccon vss cparasitic c=5f
xwup up vss cparasitic c=15f
xwdn dn vss cparasitic c=15f
xwvbp vbp vss cparasitic c=40f
xwvbn vbn vss cparasitic c=20f
xwvbc vbc vss cparasitic c=20f
xwclk clk vss cparasitic c=30f
xwen en vss cparasitic c=30f
.ends marvix
