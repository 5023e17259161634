v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p176 lab=clk}
C {ipin.sym} -600 -380 0 0 {name=p177 lab=rst_b}
C {ipin.sym} -600 -360 0 0 {name=p178 lab=p0}
C {ipin.sym} -600 -340 0 0 {name=p179 lab=p1}
C {ipin.sym} -600 -320 0 0 {name=p180 lab=p2}
C {ipin.sym} -600 -300 0 0 {name=p181 lab=p3}
C {ipin.sym} -600 -280 0 0 {name=p182 lab=p4}
C {ipin.sym} -600 -260 0 0 {name=p183 lab=p5}
C {ipin.sym} -600 -240 0 0 {name=p184 lab=p6}
C {ipin.sym} -600 -220 0 0 {name=p185 lab=p7}
C {ipin.sym} -600 -200 0 0 {name=p186 lab=p8}
C {ipin.sym} -600 -180 0 0 {name=p187 lab=m0}
C {ipin.sym} -600 -160 0 0 {name=p188 lab=m1}
C {ipin.sym} -600 -140 0 0 {name=p189 lab=m2}
C {ipin.sym} -600 -120 0 0 {name=p190 lab=m3}
C {ipin.sym} -600 -100 0 0 {name=p191 lab=m4}
C {ipin.sym} -600 -80 0 0 {name=p192 lab=m5}
C {ipin.sym} -600 -60 0 0 {name=p193 lab=m6}
C {ipin.sym} -600 -40 0 0 {name=p194 lab=m7}
C {ipin.sym} -600 -20 0 0 {name=p195 lab=m8}
C {opin.sym} -600 0 0 0 {name=p196 lab=a0}
C {opin.sym} -600 20 0 0 {name=p197 lab=a1}
C {opin.sym} -600 40 0 0 {name=p198 lab=a2}
C {opin.sym} -600 60 0 0 {name=p199 lab=a3}
C {opin.sym} -600 80 0 0 {name=p200 lab=a4}
C {opin.sym} -600 100 0 0 {name=p201 lab=a5}
C {opin.sym} -600 120 0 0 {name=p202 lab=a6}
C {opin.sym} -600 140 0 0 {name=p203 lab=a7}
C {opin.sym} -600 160 0 0 {name=p204 lab=a8}
C {opin.sym} -600 180 0 0 {name=p205 lab=a_b0}
C {opin.sym} -600 200 0 0 {name=p206 lab=a_b1}
C {opin.sym} -600 220 0 0 {name=p207 lab=a_b2}
C {opin.sym} -600 240 0 0 {name=p208 lab=a_b3}
C {opin.sym} -600 260 0 0 {name=p209 lab=a_b4}
C {opin.sym} -600 280 0 0 {name=p210 lab=a_b5}
C {opin.sym} -600 300 0 0 {name=p211 lab=a_b6}
C {opin.sym} -600 320 0 0 {name=p212 lab=a_b7}
C {opin.sym} -600 340 0 0 {name=p213 lab=a_b8}
C {opin.sym} -600 360 0 0 {name=p214 lab=b0}
C {opin.sym} -600 380 0 0 {name=p215 lab=b1}
C {opin.sym} -600 400 0 0 {name=p216 lab=b2}
C {opin.sym} -600 420 0 0 {name=p217 lab=b3}
C {opin.sym} -600 440 0 0 {name=p218 lab=b4}
C {opin.sym} -600 460 0 0 {name=p219 lab=b5}
C {opin.sym} -600 480 0 0 {name=p220 lab=b6}
C {opin.sym} -600 500 0 0 {name=p221 lab=b7}
C {opin.sym} -600 520 0 0 {name=p222 lab=b8}
C {opin.sym} -600 540 0 0 {name=p223 lab=b_b0}
C {opin.sym} -600 560 0 0 {name=p224 lab=b_b1}
C {opin.sym} -600 580 0 0 {name=p225 lab=b_b2}
C {opin.sym} -600 600 0 0 {name=p226 lab=b_b3}
C {opin.sym} -600 620 0 0 {name=p227 lab=b_b4}
C {opin.sym} -600 640 0 0 {name=p228 lab=b_b5}
C {opin.sym} -600 660 0 0 {name=p229 lab=b_b6}
C {opin.sym} -600 680 0 0 {name=p230 lab=b_b7}
C {opin.sym} -600 700 0 0 {name=p231 lab=b_b8}
C {opin.sym} -600 720 0 0 {name=p232 lab=swap}
C {opin.sym} -600 740 0 0 {name=p233 lab=swap_b}
C {iopin.sym} -600 760 0 0 {name=p234 lab=vdd}
C {iopin.sym} -600 780 0 0 {name=p235 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -600 0 0 {name=xdiv1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -620 0 0 {name=l236 sig_type=std_logic lab=clk}
C {lab_pin.sym} -90 -600 0 0 {name=l237 sig_type=std_logic lab=qn1}
C {lab_pin.sym} -90 -580 0 0 {name=l238 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 90 -620 0 0 {name=l239 sig_type=std_logic lab=q1}
C {lab_pin.sym} 90 -600 0 0 {name=l240 sig_type=std_logic lab=qn1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 250 -600 0 0 {name=xdiv2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 -620 0 0 {name=l241 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 160 -600 0 0 {name=l242 sig_type=std_logic lab=qn2}
C {lab_pin.sym} 160 -580 0 0 {name=l243 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 340 -620 0 0 {name=l244 sig_type=std_logic lab=q2}
C {lab_pin.sym} 340 -600 0 0 {name=l245 sig_type=std_logic lab=qn2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 -600 0 0 {name=xdiv3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 -620 0 0 {name=l246 sig_type=std_logic lab=qn2}
C {lab_pin.sym} 410 -600 0 0 {name=l247 sig_type=std_logic lab=qn3}
C {lab_pin.sym} 410 -580 0 0 {name=l248 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 590 -620 0 0 {name=l249 sig_type=std_logic lab=q3}
C {lab_pin.sym} 590 -600 0 0 {name=l250 sig_type=std_logic lab=qn3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 750 -600 0 0 {name=xdiv4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 -620 0 0 {name=l251 sig_type=std_logic lab=qn3}
C {lab_pin.sym} 660 -600 0 0 {name=l252 sig_type=std_logic lab=qn4}
C {lab_pin.sym} 660 -580 0 0 {name=l253 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 840 -620 0 0 {name=l254 sig_type=std_logic lab=q4}
C {lab_pin.sym} 840 -600 0 0 {name=l255 sig_type=std_logic lab=qn4}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 -600 0 0 {name=xdiv5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 -620 0 0 {name=l256 sig_type=std_logic lab=qn4}
C {lab_pin.sym} 910 -600 0 0 {name=l257 sig_type=std_logic lab=qn5}
C {lab_pin.sym} 910 -580 0 0 {name=l258 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1090 -620 0 0 {name=l259 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1090 -600 0 0 {name=l260 sig_type=std_logic lab=qn5}
T {ripple divide by 32, the phase toggles every 16 clocks} 0 -680 0 0 0.2 0.2 {}
C {sg13g2_dfrbpq_1.sym} 1300 -600 0 0 {name=xphase VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 -620 0 0 {name=l261 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1210 -600 0 0 {name=l262 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1210 -580 0 0 {name=l263 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1390 -620 0 0 {name=l264 sig_type=std_logic lab=swap_raw}
T {retimed to the clock so words and lines swap at one edge} 1250 -680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1550 -600 0 0 {name=xswap VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 -600 0 0 {name=l265 sig_type=std_logic lab=swap_raw}
C {lab_pin.sym} 1590 -600 0 0 {name=l266 sig_type=std_logic lab=swap}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1550 -500 0 0 {name=xswapb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 -500 0 0 {name=l267 sig_type=std_logic lab=swap_raw}
C {lab_pin.sym} 1590 -500 0 0 {name=l268 sig_type=std_logic lab=swap_b}
C {sg13g2_pr/cap_cpara.sym} 1700 -600 0 0 {name=cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 0 {name=l269 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1700 -570 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -600 0 0 {name=cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 0 {name=l271 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1800 -570 0 0 {name=l272 sig_type=std_logic lab=vss}
T {swap drives 36 gates and the line switches} 1650 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 0 0 0 {name=xmuxa0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 -60 0 0 {name=l273 sig_type=std_logic lab=p0}
C {lab_pin.sym} -80 -20 0 0 {name=l274 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 20 0 0 {name=l275 sig_type=std_logic lab=m0}
C {lab_pin.sym} -80 60 0 0 {name=l276 sig_type=std_logic lab=swap}
C {lab_pin.sym} 80 0 0 0 {name=l277 sig_type=std_logic lab=a_b0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 0 0 0 {name=xinva0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 0 0 0 {name=l278 sig_type=std_logic lab=a_b0}
C {lab_pin.sym} 290 0 0 0 {name=l279 sig_type=std_logic lab=a0}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 0 0 0 {name=xmuxb0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 -60 0 0 {name=l280 sig_type=std_logic lab=m0}
C {lab_pin.sym} 420 -20 0 0 {name=l281 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 420 20 0 0 {name=l282 sig_type=std_logic lab=p0}
C {lab_pin.sym} 420 60 0 0 {name=l283 sig_type=std_logic lab=swap}
C {lab_pin.sym} 580 0 0 0 {name=l284 sig_type=std_logic lab=b_b0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 0 0 0 {name=xinvb0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 0 0 0 {name=l285 sig_type=std_logic lab=b_b0}
C {lab_pin.sym} 790 0 0 0 {name=l286 sig_type=std_logic lab=b0}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 300 0 0 {name=xmuxa1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 240 0 0 {name=l287 sig_type=std_logic lab=p1}
C {lab_pin.sym} -80 280 0 0 {name=l288 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 320 0 0 {name=l289 sig_type=std_logic lab=m1}
C {lab_pin.sym} -80 360 0 0 {name=l290 sig_type=std_logic lab=swap}
C {lab_pin.sym} 80 300 0 0 {name=l291 sig_type=std_logic lab=a_b1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 300 0 0 {name=xinva1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 300 0 0 {name=l292 sig_type=std_logic lab=a_b1}
C {lab_pin.sym} 290 300 0 0 {name=l293 sig_type=std_logic lab=a1}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 300 0 0 {name=xmuxb1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 240 0 0 {name=l294 sig_type=std_logic lab=m1}
C {lab_pin.sym} 420 280 0 0 {name=l295 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 420 320 0 0 {name=l296 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 360 0 0 {name=l297 sig_type=std_logic lab=swap}
C {lab_pin.sym} 580 300 0 0 {name=l298 sig_type=std_logic lab=b_b1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 300 0 0 {name=xinvb1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 300 0 0 {name=l299 sig_type=std_logic lab=b_b1}
C {lab_pin.sym} 790 300 0 0 {name=l300 sig_type=std_logic lab=b1}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 600 0 0 {name=xmuxa2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 540 0 0 {name=l301 sig_type=std_logic lab=p2}
C {lab_pin.sym} -80 580 0 0 {name=l302 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 620 0 0 {name=l303 sig_type=std_logic lab=m2}
C {lab_pin.sym} -80 660 0 0 {name=l304 sig_type=std_logic lab=swap}
C {lab_pin.sym} 80 600 0 0 {name=l305 sig_type=std_logic lab=a_b2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 600 0 0 {name=xinva2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 600 0 0 {name=l306 sig_type=std_logic lab=a_b2}
C {lab_pin.sym} 290 600 0 0 {name=l307 sig_type=std_logic lab=a2}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 600 0 0 {name=xmuxb2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 540 0 0 {name=l308 sig_type=std_logic lab=m2}
C {lab_pin.sym} 420 580 0 0 {name=l309 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 420 620 0 0 {name=l310 sig_type=std_logic lab=p2}
C {lab_pin.sym} 420 660 0 0 {name=l311 sig_type=std_logic lab=swap}
C {lab_pin.sym} 580 600 0 0 {name=l312 sig_type=std_logic lab=b_b2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 600 0 0 {name=xinvb2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 600 0 0 {name=l313 sig_type=std_logic lab=b_b2}
C {lab_pin.sym} 790 600 0 0 {name=l314 sig_type=std_logic lab=b2}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 900 0 0 {name=xmuxa3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 840 0 0 {name=l315 sig_type=std_logic lab=p3}
C {lab_pin.sym} -80 880 0 0 {name=l316 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 920 0 0 {name=l317 sig_type=std_logic lab=m3}
C {lab_pin.sym} -80 960 0 0 {name=l318 sig_type=std_logic lab=swap}
C {lab_pin.sym} 80 900 0 0 {name=l319 sig_type=std_logic lab=a_b3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 900 0 0 {name=xinva3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 900 0 0 {name=l320 sig_type=std_logic lab=a_b3}
C {lab_pin.sym} 290 900 0 0 {name=l321 sig_type=std_logic lab=a3}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 900 0 0 {name=xmuxb3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 840 0 0 {name=l322 sig_type=std_logic lab=m3}
C {lab_pin.sym} 420 880 0 0 {name=l323 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 420 920 0 0 {name=l324 sig_type=std_logic lab=p3}
C {lab_pin.sym} 420 960 0 0 {name=l325 sig_type=std_logic lab=swap}
C {lab_pin.sym} 580 900 0 0 {name=l326 sig_type=std_logic lab=b_b3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 900 0 0 {name=xinvb3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 900 0 0 {name=l327 sig_type=std_logic lab=b_b3}
C {lab_pin.sym} 790 900 0 0 {name=l328 sig_type=std_logic lab=b3}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 1200 0 0 {name=xmuxa4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 1140 0 0 {name=l329 sig_type=std_logic lab=p4}
C {lab_pin.sym} -80 1180 0 0 {name=l330 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 1220 0 0 {name=l331 sig_type=std_logic lab=m4}
C {lab_pin.sym} -80 1260 0 0 {name=l332 sig_type=std_logic lab=swap}
C {lab_pin.sym} 80 1200 0 0 {name=l333 sig_type=std_logic lab=a_b4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 1200 0 0 {name=xinva4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 1200 0 0 {name=l334 sig_type=std_logic lab=a_b4}
C {lab_pin.sym} 290 1200 0 0 {name=l335 sig_type=std_logic lab=a4}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 1200 0 0 {name=xmuxb4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 1140 0 0 {name=l336 sig_type=std_logic lab=m4}
C {lab_pin.sym} 420 1180 0 0 {name=l337 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 420 1220 0 0 {name=l338 sig_type=std_logic lab=p4}
C {lab_pin.sym} 420 1260 0 0 {name=l339 sig_type=std_logic lab=swap}
C {lab_pin.sym} 580 1200 0 0 {name=l340 sig_type=std_logic lab=b_b4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 1200 0 0 {name=xinvb4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 1200 0 0 {name=l341 sig_type=std_logic lab=b_b4}
C {lab_pin.sym} 790 1200 0 0 {name=l342 sig_type=std_logic lab=b4}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 1500 0 0 {name=xmuxa5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 1440 0 0 {name=l343 sig_type=std_logic lab=p5}
C {lab_pin.sym} -80 1480 0 0 {name=l344 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 1520 0 0 {name=l345 sig_type=std_logic lab=m5}
C {lab_pin.sym} -80 1560 0 0 {name=l346 sig_type=std_logic lab=swap}
C {lab_pin.sym} 80 1500 0 0 {name=l347 sig_type=std_logic lab=a_b5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 1500 0 0 {name=xinva5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 1500 0 0 {name=l348 sig_type=std_logic lab=a_b5}
C {lab_pin.sym} 290 1500 0 0 {name=l349 sig_type=std_logic lab=a5}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 1500 0 0 {name=xmuxb5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 1440 0 0 {name=l350 sig_type=std_logic lab=m5}
C {lab_pin.sym} 420 1480 0 0 {name=l351 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 420 1520 0 0 {name=l352 sig_type=std_logic lab=p5}
C {lab_pin.sym} 420 1560 0 0 {name=l353 sig_type=std_logic lab=swap}
C {lab_pin.sym} 580 1500 0 0 {name=l354 sig_type=std_logic lab=b_b5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 1500 0 0 {name=xinvb5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 1500 0 0 {name=l355 sig_type=std_logic lab=b_b5}
C {lab_pin.sym} 790 1500 0 0 {name=l356 sig_type=std_logic lab=b5}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 1800 0 0 {name=xmuxa6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 1740 0 0 {name=l357 sig_type=std_logic lab=p6}
C {lab_pin.sym} -80 1780 0 0 {name=l358 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 1820 0 0 {name=l359 sig_type=std_logic lab=m6}
C {lab_pin.sym} -80 1860 0 0 {name=l360 sig_type=std_logic lab=swap}
C {lab_pin.sym} 80 1800 0 0 {name=l361 sig_type=std_logic lab=a_b6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 1800 0 0 {name=xinva6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 1800 0 0 {name=l362 sig_type=std_logic lab=a_b6}
C {lab_pin.sym} 290 1800 0 0 {name=l363 sig_type=std_logic lab=a6}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 1800 0 0 {name=xmuxb6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 1740 0 0 {name=l364 sig_type=std_logic lab=m6}
C {lab_pin.sym} 420 1780 0 0 {name=l365 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 420 1820 0 0 {name=l366 sig_type=std_logic lab=p6}
C {lab_pin.sym} 420 1860 0 0 {name=l367 sig_type=std_logic lab=swap}
C {lab_pin.sym} 580 1800 0 0 {name=l368 sig_type=std_logic lab=b_b6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 1800 0 0 {name=xinvb6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 1800 0 0 {name=l369 sig_type=std_logic lab=b_b6}
C {lab_pin.sym} 790 1800 0 0 {name=l370 sig_type=std_logic lab=b6}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 2100 0 0 {name=xmuxa7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 2040 0 0 {name=l371 sig_type=std_logic lab=p7}
C {lab_pin.sym} -80 2080 0 0 {name=l372 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 2120 0 0 {name=l373 sig_type=std_logic lab=m7}
C {lab_pin.sym} -80 2160 0 0 {name=l374 sig_type=std_logic lab=swap}
C {lab_pin.sym} 80 2100 0 0 {name=l375 sig_type=std_logic lab=a_b7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 2100 0 0 {name=xinva7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 2100 0 0 {name=l376 sig_type=std_logic lab=a_b7}
C {lab_pin.sym} 290 2100 0 0 {name=l377 sig_type=std_logic lab=a7}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 2100 0 0 {name=xmuxb7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 2040 0 0 {name=l378 sig_type=std_logic lab=m7}
C {lab_pin.sym} 420 2080 0 0 {name=l379 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 420 2120 0 0 {name=l380 sig_type=std_logic lab=p7}
C {lab_pin.sym} 420 2160 0 0 {name=l381 sig_type=std_logic lab=swap}
C {lab_pin.sym} 580 2100 0 0 {name=l382 sig_type=std_logic lab=b_b7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 2100 0 0 {name=xinvb7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 2100 0 0 {name=l383 sig_type=std_logic lab=b_b7}
C {lab_pin.sym} 790 2100 0 0 {name=l384 sig_type=std_logic lab=b7}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 2400 0 0 {name=xmuxa8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 2340 0 0 {name=l385 sig_type=std_logic lab=p8}
C {lab_pin.sym} -80 2380 0 0 {name=l386 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 2420 0 0 {name=l387 sig_type=std_logic lab=m8}
C {lab_pin.sym} -80 2460 0 0 {name=l388 sig_type=std_logic lab=swap}
C {lab_pin.sym} 80 2400 0 0 {name=l389 sig_type=std_logic lab=a_b8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 2400 0 0 {name=xinva8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 2400 0 0 {name=l390 sig_type=std_logic lab=a_b8}
C {lab_pin.sym} 290 2400 0 0 {name=l391 sig_type=std_logic lab=a8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 2400 0 0 {name=xmuxb8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 2340 0 0 {name=l392 sig_type=std_logic lab=m8}
C {lab_pin.sym} 420 2380 0 0 {name=l393 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 420 2420 0 0 {name=l394 sig_type=std_logic lab=p8}
C {lab_pin.sym} 420 2460 0 0 {name=l395 sig_type=std_logic lab=swap}
C {lab_pin.sym} 580 2400 0 0 {name=l396 sig_type=std_logic lab=b_b8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 2400 0 0 {name=xinvb8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 2400 0 0 {name=l397 sig_type=std_logic lab=b_b8}
C {lab_pin.sym} 790 2400 0 0 {name=l398 sig_type=std_logic lab=b8}
T {half a takes the dp word in phase 0 and the dm word in phase 1, half b the other} 0 -100 0 0 0.2 0.2 {}
