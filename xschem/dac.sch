v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=outp}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=outn}
C {ipin.sym} -800 -560 0 0 {name=p3 lab=sel0}
C {ipin.sym} -800 -540 0 0 {name=p4 lab=sel1}
C {ipin.sym} -800 -520 0 0 {name=p5 lab=sel2}
C {ipin.sym} -800 -500 0 0 {name=p6 lab=sel3}
C {ipin.sym} -800 -480 0 0 {name=p7 lab=sel4}
C {ipin.sym} -800 -460 0 0 {name=p8 lab=sel5}
C {ipin.sym} -800 -440 0 0 {name=p9 lab=sel6}
C {ipin.sym} -800 -420 0 0 {name=p10 lab=sel7}
C {ipin.sym} -800 -400 0 0 {name=p11 lab=sel8}
C {ipin.sym} -800 -380 0 0 {name=p12 lab=sel9}
C {ipin.sym} -800 -360 0 0 {name=p13 lab=sel10}
C {ipin.sym} -800 -340 0 0 {name=p14 lab=sel11}
C {ipin.sym} -800 -320 0 0 {name=p15 lab=sel12}
C {ipin.sym} -800 -300 0 0 {name=p16 lab=sel13}
C {ipin.sym} -800 -280 0 0 {name=p17 lab=sel14}
C {ipin.sym} -800 -260 0 0 {name=p18 lab=sel15}
C {ipin.sym} -800 -240 0 0 {name=p19 lab=sel16}
C {ipin.sym} -800 -220 0 0 {name=p20 lab=sel17}
C {ipin.sym} -800 -200 0 0 {name=p21 lab=sel_b0}
C {ipin.sym} -800 -180 0 0 {name=p22 lab=sel_b1}
C {ipin.sym} -800 -160 0 0 {name=p23 lab=sel_b2}
C {ipin.sym} -800 -140 0 0 {name=p24 lab=sel_b3}
C {ipin.sym} -800 -120 0 0 {name=p25 lab=sel_b4}
C {ipin.sym} -800 -100 0 0 {name=p26 lab=sel_b5}
C {ipin.sym} -800 -80 0 0 {name=p27 lab=sel_b6}
C {ipin.sym} -800 -60 0 0 {name=p28 lab=sel_b7}
C {ipin.sym} -800 -40 0 0 {name=p29 lab=sel_b8}
C {ipin.sym} -800 -20 0 0 {name=p30 lab=sel_b9}
C {ipin.sym} -800 0 0 0 {name=p31 lab=sel_b10}
C {ipin.sym} -800 20 0 0 {name=p32 lab=sel_b11}
C {ipin.sym} -800 40 0 0 {name=p33 lab=sel_b12}
C {ipin.sym} -800 60 0 0 {name=p34 lab=sel_b13}
C {ipin.sym} -800 80 0 0 {name=p35 lab=sel_b14}
C {ipin.sym} -800 100 0 0 {name=p36 lab=sel_b15}
C {ipin.sym} -800 120 0 0 {name=p37 lab=sel_b16}
C {ipin.sym} -800 140 0 0 {name=p38 lab=sel_b17}
C {ipin.sym} -800 160 0 0 {name=p39 lab=swap}
C {ipin.sym} -800 180 0 0 {name=p40 lab=swap_b}
C {ipin.sym} -800 200 0 0 {name=p41 lab=vbp}
C {iopin.sym} -800 220 0 0 {name=p42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Msrc0 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l45 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 0 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 150 0 0 {name=Mone0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 120 0 0 {name=l47 sig_type=std_logic lab=a_one}
C {lab_pin.sym} -80 150 0 0 {name=l48 sig_type=std_logic lab=sel_b0}
C {lab_pin.sym} -40 180 0 0 {name=l49 sig_type=std_logic lab=s0}
C {lab_pin.sym} -40 150 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=Mzero0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l51 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 80 150 0 0 {name=l52 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 120 180 0 0 {name=l53 sig_type=std_logic lab=s0}
C {lab_pin.sym} 120 150 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Msrc1 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 30 0 0 {name=l57 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 0 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 150 0 0 {name=Mone1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 120 0 0 {name=l59 sig_type=std_logic lab=a_one}
C {lab_pin.sym} 220 150 0 0 {name=l60 sig_type=std_logic lab=sel_b1}
C {lab_pin.sym} 260 180 0 0 {name=l61 sig_type=std_logic lab=s1}
C {lab_pin.sym} 260 150 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=Mzero1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l63 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 380 150 0 0 {name=l64 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 420 180 0 0 {name=l65 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 150 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Msrc2 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l69 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 0 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 150 0 0 {name=Mone2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 120 0 0 {name=l71 sig_type=std_logic lab=a_one}
C {lab_pin.sym} 520 150 0 0 {name=l72 sig_type=std_logic lab=sel_b2}
C {lab_pin.sym} 560 180 0 0 {name=l73 sig_type=std_logic lab=s2}
C {lab_pin.sym} 560 150 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=Mzero2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l75 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 680 150 0 0 {name=l76 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 720 180 0 0 {name=l77 sig_type=std_logic lab=s2}
C {lab_pin.sym} 720 150 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Msrc3 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l80 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 30 0 0 {name=l81 sig_type=std_logic lab=s3}
C {lab_pin.sym} 920 0 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 150 0 0 {name=Mone3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 120 0 0 {name=l83 sig_type=std_logic lab=a_one}
C {lab_pin.sym} 820 150 0 0 {name=l84 sig_type=std_logic lab=sel_b3}
C {lab_pin.sym} 860 180 0 0 {name=l85 sig_type=std_logic lab=s3}
C {lab_pin.sym} 860 150 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=Mzero3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l87 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 980 150 0 0 {name=l88 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1020 180 0 0 {name=l89 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1020 150 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Msrc4 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l92 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l93 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1220 0 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 150 0 0 {name=Mone4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 120 0 0 {name=l95 sig_type=std_logic lab=a_one}
C {lab_pin.sym} 1120 150 0 0 {name=l96 sig_type=std_logic lab=sel_b4}
C {lab_pin.sym} 1160 180 0 0 {name=l97 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1160 150 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=Mzero4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l99 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 1280 150 0 0 {name=l100 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1320 180 0 0 {name=l101 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1320 150 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Msrc5 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 30 0 0 {name=l105 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1520 0 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 150 0 0 {name=Mone5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 120 0 0 {name=l107 sig_type=std_logic lab=a_one}
C {lab_pin.sym} 1420 150 0 0 {name=l108 sig_type=std_logic lab=sel_b5}
C {lab_pin.sym} 1460 180 0 0 {name=l109 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1460 150 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=Mzero5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l111 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 1580 150 0 0 {name=l112 sig_type=std_logic lab=sel5}
C {lab_pin.sym} 1620 180 0 0 {name=l113 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1620 150 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Msrc6 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 30 0 0 {name=l117 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1820 0 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 150 0 0 {name=Mone6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 120 0 0 {name=l119 sig_type=std_logic lab=a_one}
C {lab_pin.sym} 1720 150 0 0 {name=l120 sig_type=std_logic lab=sel_b6}
C {lab_pin.sym} 1760 180 0 0 {name=l121 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1760 150 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 150 0 0 {name=Mzero6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 120 0 0 {name=l123 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 1880 150 0 0 {name=l124 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 1920 180 0 0 {name=l125 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1920 150 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Msrc7 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l128 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 30 0 0 {name=l129 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2120 0 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 150 0 0 {name=Mone7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 120 0 0 {name=l131 sig_type=std_logic lab=a_one}
C {lab_pin.sym} 2020 150 0 0 {name=l132 sig_type=std_logic lab=sel_b7}
C {lab_pin.sym} 2060 180 0 0 {name=l133 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2060 150 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 150 0 0 {name=Mzero7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 120 0 0 {name=l135 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 2180 150 0 0 {name=l136 sig_type=std_logic lab=sel7}
C {lab_pin.sym} 2220 180 0 0 {name=l137 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2220 150 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Msrc8 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l140 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 30 0 0 {name=l141 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2420 0 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 150 0 0 {name=Mone8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 120 0 0 {name=l143 sig_type=std_logic lab=a_one}
C {lab_pin.sym} 2320 150 0 0 {name=l144 sig_type=std_logic lab=sel_b8}
C {lab_pin.sym} 2360 180 0 0 {name=l145 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2360 150 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 150 0 0 {name=Mzero8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 120 0 0 {name=l147 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 2480 150 0 0 {name=l148 sig_type=std_logic lab=sel8}
C {lab_pin.sym} 2520 180 0 0 {name=l149 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2520 150 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=Msrc9 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l152 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 30 0 0 {name=l153 sig_type=std_logic lab=s9}
C {lab_pin.sym} 2720 0 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 150 0 0 {name=Mone9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 120 0 0 {name=l155 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 2620 150 0 0 {name=l156 sig_type=std_logic lab=sel_b9}
C {lab_pin.sym} 2660 180 0 0 {name=l157 sig_type=std_logic lab=s9}
C {lab_pin.sym} 2660 150 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 150 0 0 {name=Mzero9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 120 0 0 {name=l159 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 2780 150 0 0 {name=l160 sig_type=std_logic lab=sel9}
C {lab_pin.sym} 2820 180 0 0 {name=l161 sig_type=std_logic lab=s9}
C {lab_pin.sym} 2820 150 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=Msrc10 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l164 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3020 30 0 0 {name=l165 sig_type=std_logic lab=s10}
C {lab_pin.sym} 3020 0 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 150 0 0 {name=Mone10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 120 0 0 {name=l167 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 2920 150 0 0 {name=l168 sig_type=std_logic lab=sel_b10}
C {lab_pin.sym} 2960 180 0 0 {name=l169 sig_type=std_logic lab=s10}
C {lab_pin.sym} 2960 150 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 150 0 0 {name=Mzero10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 120 0 0 {name=l171 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 3080 150 0 0 {name=l172 sig_type=std_logic lab=sel10}
C {lab_pin.sym} 3120 180 0 0 {name=l173 sig_type=std_logic lab=s10}
C {lab_pin.sym} 3120 150 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=Msrc11 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=l176 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3320 30 0 0 {name=l177 sig_type=std_logic lab=s11}
C {lab_pin.sym} 3320 0 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 150 0 0 {name=Mone11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 120 0 0 {name=l179 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 3220 150 0 0 {name=l180 sig_type=std_logic lab=sel_b11}
C {lab_pin.sym} 3260 180 0 0 {name=l181 sig_type=std_logic lab=s11}
C {lab_pin.sym} 3260 150 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 150 0 0 {name=Mzero11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 120 0 0 {name=l183 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 3380 150 0 0 {name=l184 sig_type=std_logic lab=sel11}
C {lab_pin.sym} 3420 180 0 0 {name=l185 sig_type=std_logic lab=s11}
C {lab_pin.sym} 3420 150 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=Msrc12 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l188 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3620 30 0 0 {name=l189 sig_type=std_logic lab=s12}
C {lab_pin.sym} 3620 0 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 150 0 0 {name=Mone12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 120 0 0 {name=l191 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 3520 150 0 0 {name=l192 sig_type=std_logic lab=sel_b12}
C {lab_pin.sym} 3560 180 0 0 {name=l193 sig_type=std_logic lab=s12}
C {lab_pin.sym} 3560 150 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 150 0 0 {name=Mzero12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 120 0 0 {name=l195 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 3680 150 0 0 {name=l196 sig_type=std_logic lab=sel12}
C {lab_pin.sym} 3720 180 0 0 {name=l197 sig_type=std_logic lab=s12}
C {lab_pin.sym} 3720 150 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=Msrc13 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 0 0 0 {name=l200 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3920 30 0 0 {name=l201 sig_type=std_logic lab=s13}
C {lab_pin.sym} 3920 0 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 150 0 0 {name=Mone13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 120 0 0 {name=l203 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 3820 150 0 0 {name=l204 sig_type=std_logic lab=sel_b13}
C {lab_pin.sym} 3860 180 0 0 {name=l205 sig_type=std_logic lab=s13}
C {lab_pin.sym} 3860 150 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 150 0 0 {name=Mzero13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 120 0 0 {name=l207 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 3980 150 0 0 {name=l208 sig_type=std_logic lab=sel13}
C {lab_pin.sym} 4020 180 0 0 {name=l209 sig_type=std_logic lab=s13}
C {lab_pin.sym} 4020 150 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=Msrc14 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 0 0 0 {name=l212 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4220 30 0 0 {name=l213 sig_type=std_logic lab=s14}
C {lab_pin.sym} 4220 0 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 150 0 0 {name=Mone14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4160 120 0 0 {name=l215 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 4120 150 0 0 {name=l216 sig_type=std_logic lab=sel_b14}
C {lab_pin.sym} 4160 180 0 0 {name=l217 sig_type=std_logic lab=s14}
C {lab_pin.sym} 4160 150 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 150 0 0 {name=Mzero14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 120 0 0 {name=l219 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 4280 150 0 0 {name=l220 sig_type=std_logic lab=sel14}
C {lab_pin.sym} 4320 180 0 0 {name=l221 sig_type=std_logic lab=s14}
C {lab_pin.sym} 4320 150 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=Msrc15 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l224 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4520 30 0 0 {name=l225 sig_type=std_logic lab=s15}
C {lab_pin.sym} 4520 0 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 150 0 0 {name=Mone15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 120 0 0 {name=l227 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 4420 150 0 0 {name=l228 sig_type=std_logic lab=sel_b15}
C {lab_pin.sym} 4460 180 0 0 {name=l229 sig_type=std_logic lab=s15}
C {lab_pin.sym} 4460 150 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 150 0 0 {name=Mzero15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 120 0 0 {name=l231 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 4580 150 0 0 {name=l232 sig_type=std_logic lab=sel15}
C {lab_pin.sym} 4620 180 0 0 {name=l233 sig_type=std_logic lab=s15}
C {lab_pin.sym} 4620 150 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=Msrc16 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l236 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4820 30 0 0 {name=l237 sig_type=std_logic lab=s16}
C {lab_pin.sym} 4820 0 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 150 0 0 {name=Mone16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 120 0 0 {name=l239 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 4720 150 0 0 {name=l240 sig_type=std_logic lab=sel_b16}
C {lab_pin.sym} 4760 180 0 0 {name=l241 sig_type=std_logic lab=s16}
C {lab_pin.sym} 4760 150 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 150 0 0 {name=Mzero16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 120 0 0 {name=l243 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 4880 150 0 0 {name=l244 sig_type=std_logic lab=sel16}
C {lab_pin.sym} 4920 180 0 0 {name=l245 sig_type=std_logic lab=s16}
C {lab_pin.sym} 4920 150 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 0 0 0 {name=Msrc17 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -30 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5080 0 0 0 {name=l248 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5120 30 0 0 {name=l249 sig_type=std_logic lab=s17}
C {lab_pin.sym} 5120 0 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 150 0 0 {name=Mone17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 120 0 0 {name=l251 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 5020 150 0 0 {name=l252 sig_type=std_logic lab=sel_b17}
C {lab_pin.sym} 5060 180 0 0 {name=l253 sig_type=std_logic lab=s17}
C {lab_pin.sym} 5060 150 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 150 0 0 {name=Mzero17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 120 0 0 {name=l255 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 5180 150 0 0 {name=l256 sig_type=std_logic lab=sel17}
C {lab_pin.sym} 5220 180 0 0 {name=l257 sig_type=std_logic lab=s17}
C {lab_pin.sym} 5220 150 0 0 {name=l258 sig_type=std_logic lab=vdd}
T {unit source, long channel for low gm/Id and flicker noise} 0 -80 0 0 0.2 0.2 {}
T {steering pair, minimum length, 2u keeps the drop near 30 mV} 0 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mline0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l259 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 500 0 0 {name=l260 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 530 0 0 {name=l261 sig_type=std_logic lab=a_one}
C {lab_pin.sym} 20 500 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mline1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l263 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 500 0 0 {name=l264 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 320 530 0 0 {name=l265 sig_type=std_logic lab=a_one}
C {lab_pin.sym} 320 500 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=Mline2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l267 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 500 0 0 {name=l268 sig_type=std_logic lab=swap}
C {lab_pin.sym} 620 530 0 0 {name=l269 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 620 500 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=Mline3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l271 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 500 0 0 {name=l272 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 920 530 0 0 {name=l273 sig_type=std_logic lab=a_zero}
C {lab_pin.sym} 920 500 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=Mline4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l275 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 500 0 0 {name=l276 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1220 530 0 0 {name=l277 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 1220 500 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=Mline5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l279 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 500 0 0 {name=l280 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1520 530 0 0 {name=l281 sig_type=std_logic lab=b_one}
C {lab_pin.sym} 1520 500 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=Mline6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l283 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 500 0 0 {name=l284 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1820 530 0 0 {name=l285 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 1820 500 0 0 {name=l286 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=Mline7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l287 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 500 0 0 {name=l288 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 2120 530 0 0 {name=l289 sig_type=std_logic lab=b_zero}
C {lab_pin.sym} 2120 500 0 0 {name=l290 sig_type=std_logic lab=vdd}
T {line swap carries up to nine units, eight times a steering switch} 0 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=Mdummy0 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5380 0 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 30 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 0 0 0 {name=l294 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=Mdummy1 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5580 0 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 30 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 0 0 0 {name=l298 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 0 0 0 {name=Mdummy2 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5780 0 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5820 30 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5820 0 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=Mdummy3 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 0 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6020 30 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6020 0 0 0 {name=l306 sig_type=std_logic lab=vdd}
T {array edge dummies, off} 5400 -80 0 0 0.2 0.2 {}
