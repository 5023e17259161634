v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p33 lab=clk}
C {ipin.sym} -400 -180 0 0 {name=p34 lab=rst_b}
C {ipin.sym} -400 -160 0 0 {name=p35 lab=ph0}
C {ipin.sym} -400 -140 0 0 {name=p36 lab=ph1}
C {ipin.sym} -400 -120 0 0 {name=p37 lab=ph2}
C {ipin.sym} -400 -100 0 0 {name=p38 lab=ph3}
C {ipin.sym} -400 -80 0 0 {name=p39 lab=ph4}
C {ipin.sym} -400 -60 0 0 {name=p40 lab=ph5}
C {ipin.sym} -400 -40 0 0 {name=p41 lab=ph6}
C {ipin.sym} -400 -20 0 0 {name=p42 lab=ph7}
C {ipin.sym} -400 0 0 0 {name=p43 lab=ph8}
C {opin.sym} -400 20 0 0 {name=p44 lab=d0}
C {opin.sym} -400 40 0 0 {name=p45 lab=d1}
C {opin.sym} -400 60 0 0 {name=p46 lab=d2}
C {opin.sym} -400 80 0 0 {name=p47 lab=d3}
C {opin.sym} -400 100 0 0 {name=p48 lab=d4}
C {opin.sym} -400 120 0 0 {name=p49 lab=d5}
C {opin.sym} -400 140 0 0 {name=p50 lab=d6}
C {opin.sym} -400 160 0 0 {name=p51 lab=d7}
C {opin.sym} -400 180 0 0 {name=p52 lab=d8}
C {iopin.sym} -400 200 0 0 {name=p53 lab=vdd}
C {iopin.sym} -400 220 0 0 {name=p54 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_4.sym} -200 -300 0 0 {name=xclk VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -300 0 0 {name=l55 sig_type=std_logic lab=clk}
C {lab_pin.sym} -160 -300 0 0 {name=l56 sig_type=std_logic lab=clk_local}
T {one buffer drives the 18 flip-flops} -160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 -300 0 0 {name=cw0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 -330 0 0 {name=l57 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} -100 -270 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_dfrbpq_1.sym} 0 0 0 0 {name=xsample0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l59 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} -90 0 0 0 {name=l60 sig_type=std_logic lab=ph0}
C {lab_pin.sym} -90 20 0 0 {name=l61 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 90 -20 0 0 {name=l62 sig_type=std_logic lab=s0}
C {sg13g2_dfrbpq_1.sym} 300 0 0 0 {name=xdelay0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l63 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} 210 0 0 0 {name=l64 sig_type=std_logic lab=s0}
C {lab_pin.sym} 210 20 0 0 {name=l65 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 390 -20 0 0 {name=l66 sig_type=std_logic lab=t0}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 0 0 0 {name=xdiff0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -20 0 0 {name=l67 sig_type=std_logic lab=s0}
C {lab_pin.sym} 540 20 0 0 {name=l68 sig_type=std_logic lab=t0}
C {lab_pin.sym} 660 0 0 0 {name=l69 sig_type=std_logic lab=d0}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l70 sig_type=std_logic lab=d0}
C {lab_pin.sym} 800 30 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_dfrbpq_1.sym} 0 200 0 0 {name=xsample1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 180 0 0 {name=l72 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} -90 200 0 0 {name=l73 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -90 220 0 0 {name=l74 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 90 180 0 0 {name=l75 sig_type=std_logic lab=s1}
C {sg13g2_dfrbpq_1.sym} 300 200 0 0 {name=xdelay1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 180 0 0 {name=l76 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} 210 200 0 0 {name=l77 sig_type=std_logic lab=s1}
C {lab_pin.sym} 210 220 0 0 {name=l78 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 390 180 0 0 {name=l79 sig_type=std_logic lab=t1}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 200 0 0 {name=xdiff1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 180 0 0 {name=l80 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 220 0 0 {name=l81 sig_type=std_logic lab=t1}
C {lab_pin.sym} 660 200 0 0 {name=l82 sig_type=std_logic lab=d1}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l83 sig_type=std_logic lab=d1}
C {lab_pin.sym} 800 230 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_dfrbpq_1.sym} 0 400 0 0 {name=xsample2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 380 0 0 {name=l85 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} -90 400 0 0 {name=l86 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -90 420 0 0 {name=l87 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 90 380 0 0 {name=l88 sig_type=std_logic lab=s2}
C {sg13g2_dfrbpq_1.sym} 300 400 0 0 {name=xdelay2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 380 0 0 {name=l89 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} 210 400 0 0 {name=l90 sig_type=std_logic lab=s2}
C {lab_pin.sym} 210 420 0 0 {name=l91 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 390 380 0 0 {name=l92 sig_type=std_logic lab=t2}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 400 0 0 {name=xdiff2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 380 0 0 {name=l93 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 420 0 0 {name=l94 sig_type=std_logic lab=t2}
C {lab_pin.sym} 660 400 0 0 {name=l95 sig_type=std_logic lab=d2}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l96 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 430 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_dfrbpq_1.sym} 0 600 0 0 {name=xsample3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 580 0 0 {name=l98 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} -90 600 0 0 {name=l99 sig_type=std_logic lab=ph3}
C {lab_pin.sym} -90 620 0 0 {name=l100 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 90 580 0 0 {name=l101 sig_type=std_logic lab=s3}
C {sg13g2_dfrbpq_1.sym} 300 600 0 0 {name=xdelay3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 580 0 0 {name=l102 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} 210 600 0 0 {name=l103 sig_type=std_logic lab=s3}
C {lab_pin.sym} 210 620 0 0 {name=l104 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 390 580 0 0 {name=l105 sig_type=std_logic lab=t3}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 600 0 0 {name=xdiff3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 580 0 0 {name=l106 sig_type=std_logic lab=s3}
C {lab_pin.sym} 540 620 0 0 {name=l107 sig_type=std_logic lab=t3}
C {lab_pin.sym} 660 600 0 0 {name=l108 sig_type=std_logic lab=d3}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l109 sig_type=std_logic lab=d3}
C {lab_pin.sym} 800 630 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_dfrbpq_1.sym} 0 800 0 0 {name=xsample4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 780 0 0 {name=l111 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} -90 800 0 0 {name=l112 sig_type=std_logic lab=ph4}
C {lab_pin.sym} -90 820 0 0 {name=l113 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 90 780 0 0 {name=l114 sig_type=std_logic lab=s4}
C {sg13g2_dfrbpq_1.sym} 300 800 0 0 {name=xdelay4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 780 0 0 {name=l115 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} 210 800 0 0 {name=l116 sig_type=std_logic lab=s4}
C {lab_pin.sym} 210 820 0 0 {name=l117 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 390 780 0 0 {name=l118 sig_type=std_logic lab=t4}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 800 0 0 {name=xdiff4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 780 0 0 {name=l119 sig_type=std_logic lab=s4}
C {lab_pin.sym} 540 820 0 0 {name=l120 sig_type=std_logic lab=t4}
C {lab_pin.sym} 660 800 0 0 {name=l121 sig_type=std_logic lab=d4}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=cw5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l122 sig_type=std_logic lab=d4}
C {lab_pin.sym} 800 830 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_dfrbpq_1.sym} 0 1000 0 0 {name=xsample5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 980 0 0 {name=l124 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} -90 1000 0 0 {name=l125 sig_type=std_logic lab=ph5}
C {lab_pin.sym} -90 1020 0 0 {name=l126 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 90 980 0 0 {name=l127 sig_type=std_logic lab=s5}
C {sg13g2_dfrbpq_1.sym} 300 1000 0 0 {name=xdelay5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 980 0 0 {name=l128 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} 210 1000 0 0 {name=l129 sig_type=std_logic lab=s5}
C {lab_pin.sym} 210 1020 0 0 {name=l130 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 390 980 0 0 {name=l131 sig_type=std_logic lab=t5}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 1000 0 0 {name=xdiff5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 980 0 0 {name=l132 sig_type=std_logic lab=s5}
C {lab_pin.sym} 540 1020 0 0 {name=l133 sig_type=std_logic lab=t5}
C {lab_pin.sym} 660 1000 0 0 {name=l134 sig_type=std_logic lab=d5}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l135 sig_type=std_logic lab=d5}
C {lab_pin.sym} 800 1030 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_dfrbpq_1.sym} 0 1200 0 0 {name=xsample6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 1180 0 0 {name=l137 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} -90 1200 0 0 {name=l138 sig_type=std_logic lab=ph6}
C {lab_pin.sym} -90 1220 0 0 {name=l139 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 90 1180 0 0 {name=l140 sig_type=std_logic lab=s6}
C {sg13g2_dfrbpq_1.sym} 300 1200 0 0 {name=xdelay6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 1180 0 0 {name=l141 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} 210 1200 0 0 {name=l142 sig_type=std_logic lab=s6}
C {lab_pin.sym} 210 1220 0 0 {name=l143 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 390 1180 0 0 {name=l144 sig_type=std_logic lab=t6}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 1200 0 0 {name=xdiff6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1180 0 0 {name=l145 sig_type=std_logic lab=s6}
C {lab_pin.sym} 540 1220 0 0 {name=l146 sig_type=std_logic lab=t6}
C {lab_pin.sym} 660 1200 0 0 {name=l147 sig_type=std_logic lab=d6}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=cw7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l148 sig_type=std_logic lab=d6}
C {lab_pin.sym} 800 1230 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_dfrbpq_1.sym} 0 1400 0 0 {name=xsample7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 1380 0 0 {name=l150 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} -90 1400 0 0 {name=l151 sig_type=std_logic lab=ph7}
C {lab_pin.sym} -90 1420 0 0 {name=l152 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 90 1380 0 0 {name=l153 sig_type=std_logic lab=s7}
C {sg13g2_dfrbpq_1.sym} 300 1400 0 0 {name=xdelay7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 1380 0 0 {name=l154 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} 210 1400 0 0 {name=l155 sig_type=std_logic lab=s7}
C {lab_pin.sym} 210 1420 0 0 {name=l156 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 390 1380 0 0 {name=l157 sig_type=std_logic lab=t7}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 1400 0 0 {name=xdiff7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1380 0 0 {name=l158 sig_type=std_logic lab=s7}
C {lab_pin.sym} 540 1420 0 0 {name=l159 sig_type=std_logic lab=t7}
C {lab_pin.sym} 660 1400 0 0 {name=l160 sig_type=std_logic lab=d7}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=cw8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l161 sig_type=std_logic lab=d7}
C {lab_pin.sym} 800 1430 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_dfrbpq_1.sym} 0 1600 0 0 {name=xsample8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 1580 0 0 {name=l163 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} -90 1600 0 0 {name=l164 sig_type=std_logic lab=ph8}
C {lab_pin.sym} -90 1620 0 0 {name=l165 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 90 1580 0 0 {name=l166 sig_type=std_logic lab=s8}
C {sg13g2_dfrbpq_1.sym} 300 1600 0 0 {name=xdelay8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 1580 0 0 {name=l167 sig_type=std_logic lab=clk_local}
C {lab_pin.sym} 210 1600 0 0 {name=l168 sig_type=std_logic lab=s8}
C {lab_pin.sym} 210 1620 0 0 {name=l169 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 390 1580 0 0 {name=l170 sig_type=std_logic lab=t8}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 1600 0 0 {name=xdiff8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1580 0 0 {name=l171 sig_type=std_logic lab=s8}
C {lab_pin.sym} 540 1620 0 0 {name=l172 sig_type=std_logic lab=t8}
C {lab_pin.sym} 660 1600 0 0 {name=l173 sig_type=std_logic lab=d8}
C {sg13g2_pr/cap_cpara.sym} 800 1600 0 0 {name=cw9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l174 sig_type=std_logic lab=d8}
C {lab_pin.sym} 800 1630 0 0 {name=l175 sig_type=std_logic lab=vss}
T {kit flip-flops, sample then delay} 0 -80 0 0 0.2 0.2 {}
T {first difference, one per tap} 600 -80 0 0 0.2 0.2 {}
