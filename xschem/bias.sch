v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=iref}
C {ipin.sym} -400 20 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 60 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 80 0 0 {name=p4 lab=vbc}
C {iopin.sym} -400 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference diode} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MPASS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {passes the diode voltage, carries no current} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MOFFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {off switches, minimum} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MOFFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {static enable inverter} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MUR1 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=ur}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
T {dac unit, two in series give half a unit} 1600 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MUR2 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=ur}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=rep}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MUS1 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=us}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {same half unit for the resistor} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MUS2 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=us}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 280 230 0 0 {name=l39 lab=vr}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RSET w=0.5u l=282u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l41 lab=vr}
C {lab_pin.sym} 520 230 0 0 {name=l42 lab=vss}
T {I R equals the replica top voltage at 7.5 uA per unit} 540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R1 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l43 lab=rep}
C {lab_pin.sym} 780 230 0 0 {name=l44 lab=r1}
T {20 times the cco stage feed} 800 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNa1 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 1020 200 0 0 {name=l46 lab=a9}
C {lab_pin.sym} 1060 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l48 lab=vss}
T {cco device over 20} 1080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MPa1 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l49 lab=r1}
C {lab_pin.sym} 1280 200 0 0 {name=l50 lab=a9}
C {lab_pin.sym} 1320 230 0 0 {name=l51 lab=a1}
C {lab_pin.sym} 1320 200 0 0 {name=l52 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MNb1 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l53 lab=b1}
C {lab_pin.sym} 1540 200 0 0 {name=l54 lab=b9}
C {lab_pin.sym} 1580 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MPb1 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l57 lab=r1}
C {lab_pin.sym} 1800 200 0 0 {name=l58 lab=b9}
C {lab_pin.sym} 1840 230 0 0 {name=l59 lab=b1}
C {lab_pin.sym} 1840 200 0 0 {name=l60 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MXNa1 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l61 lab=b1}
C {lab_pin.sym} -20 400 0 0 {name=l62 lab=a1}
C {lab_pin.sym} 20 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MXPa1 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l65 lab=r1}
C {lab_pin.sym} 240 400 0 0 {name=l66 lab=a1}
C {lab_pin.sym} 280 430 0 0 {name=l67 lab=b1}
C {lab_pin.sym} 280 400 0 0 {name=l68 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MXNb1 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l69 lab=a1}
C {lab_pin.sym} 500 400 0 0 {name=l70 lab=b1}
C {lab_pin.sym} 540 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MXPb1 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l73 lab=r1}
C {lab_pin.sym} 760 400 0 0 {name=l74 lab=b1}
C {lab_pin.sym} 800 430 0 0 {name=l75 lab=a1}
C {lab_pin.sym} 800 400 0 0 {name=l76 lab=rep}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=R2 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l77 lab=rep}
C {lab_pin.sym} 1040 430 0 0 {name=l78 lab=r2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNa2 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l79 lab=a2}
C {lab_pin.sym} 1280 400 0 0 {name=l80 lab=a1}
C {lab_pin.sym} 1320 430 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MPa2 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l83 lab=r2}
C {lab_pin.sym} 1540 400 0 0 {name=l84 lab=a1}
C {lab_pin.sym} 1580 430 0 0 {name=l85 lab=a2}
C {lab_pin.sym} 1580 400 0 0 {name=l86 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MNb2 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l87 lab=b2}
C {lab_pin.sym} 1800 400 0 0 {name=l88 lab=b1}
C {lab_pin.sym} 1840 430 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPb2 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l91 lab=r2}
C {lab_pin.sym} -20 600 0 0 {name=l92 lab=b1}
C {lab_pin.sym} 20 630 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 20 600 0 0 {name=l94 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MXNa2 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l95 lab=b2}
C {lab_pin.sym} 240 600 0 0 {name=l96 lab=a2}
C {lab_pin.sym} 280 630 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MXPa2 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l99 lab=r2}
C {lab_pin.sym} 500 600 0 0 {name=l100 lab=a2}
C {lab_pin.sym} 540 630 0 0 {name=l101 lab=b2}
C {lab_pin.sym} 540 600 0 0 {name=l102 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MXNb2 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l103 lab=a2}
C {lab_pin.sym} 760 600 0 0 {name=l104 lab=b2}
C {lab_pin.sym} 800 630 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MXPb2 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l107 lab=r2}
C {lab_pin.sym} 1020 600 0 0 {name=l108 lab=b2}
C {lab_pin.sym} 1060 630 0 0 {name=l109 lab=a2}
C {lab_pin.sym} 1060 600 0 0 {name=l110 lab=rep}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=R3 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l111 lab=rep}
C {lab_pin.sym} 1300 630 0 0 {name=l112 lab=r3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MNa3 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l113 lab=a3}
C {lab_pin.sym} 1540 600 0 0 {name=l114 lab=a2}
C {lab_pin.sym} 1580 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 600 0 0 {name=MPa3 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l117 lab=r3}
C {lab_pin.sym} 1800 600 0 0 {name=l118 lab=a2}
C {lab_pin.sym} 1840 630 0 0 {name=l119 lab=a3}
C {lab_pin.sym} 1840 600 0 0 {name=l120 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNb3 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l121 lab=b3}
C {lab_pin.sym} -20 800 0 0 {name=l122 lab=b2}
C {lab_pin.sym} 20 830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MPb3 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l125 lab=r3}
C {lab_pin.sym} 240 800 0 0 {name=l126 lab=b2}
C {lab_pin.sym} 280 830 0 0 {name=l127 lab=b3}
C {lab_pin.sym} 280 800 0 0 {name=l128 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MXNa3 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l129 lab=b3}
C {lab_pin.sym} 500 800 0 0 {name=l130 lab=a3}
C {lab_pin.sym} 540 830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MXPa3 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l133 lab=r3}
C {lab_pin.sym} 760 800 0 0 {name=l134 lab=a3}
C {lab_pin.sym} 800 830 0 0 {name=l135 lab=b3}
C {lab_pin.sym} 800 800 0 0 {name=l136 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MXNb3 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l137 lab=a3}
C {lab_pin.sym} 1020 800 0 0 {name=l138 lab=b3}
C {lab_pin.sym} 1060 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MXPb3 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l141 lab=r3}
C {lab_pin.sym} 1280 800 0 0 {name=l142 lab=b3}
C {lab_pin.sym} 1320 830 0 0 {name=l143 lab=a3}
C {lab_pin.sym} 1320 800 0 0 {name=l144 lab=rep}
C {sg13g2_pr/rppd.sym} 1560 800 0 0 {name=R4 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l145 lab=rep}
C {lab_pin.sym} 1560 830 0 0 {name=l146 lab=r4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=MNa4 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l147 lab=a4}
C {lab_pin.sym} 1800 800 0 0 {name=l148 lab=a3}
C {lab_pin.sym} 1840 830 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPa4 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l151 lab=r4}
C {lab_pin.sym} -20 1000 0 0 {name=l152 lab=a3}
C {lab_pin.sym} 20 1030 0 0 {name=l153 lab=a4}
C {lab_pin.sym} 20 1000 0 0 {name=l154 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MNb4 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l155 lab=b4}
C {lab_pin.sym} 240 1000 0 0 {name=l156 lab=b3}
C {lab_pin.sym} 280 1030 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MPb4 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l159 lab=r4}
C {lab_pin.sym} 500 1000 0 0 {name=l160 lab=b3}
C {lab_pin.sym} 540 1030 0 0 {name=l161 lab=b4}
C {lab_pin.sym} 540 1000 0 0 {name=l162 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MXNa4 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l163 lab=b4}
C {lab_pin.sym} 760 1000 0 0 {name=l164 lab=a4}
C {lab_pin.sym} 800 1030 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MXPa4 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l167 lab=r4}
C {lab_pin.sym} 1020 1000 0 0 {name=l168 lab=a4}
C {lab_pin.sym} 1060 1030 0 0 {name=l169 lab=b4}
C {lab_pin.sym} 1060 1000 0 0 {name=l170 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MXNb4 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l171 lab=a4}
C {lab_pin.sym} 1280 1000 0 0 {name=l172 lab=b4}
C {lab_pin.sym} 1320 1030 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MXPb4 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l175 lab=r4}
C {lab_pin.sym} 1540 1000 0 0 {name=l176 lab=b4}
C {lab_pin.sym} 1580 1030 0 0 {name=l177 lab=a4}
C {lab_pin.sym} 1580 1000 0 0 {name=l178 lab=rep}
C {sg13g2_pr/rppd.sym} 1820 1000 0 0 {name=R5 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 970 0 0 {name=l179 lab=rep}
C {lab_pin.sym} 1820 1030 0 0 {name=l180 lab=r5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNa5 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l181 lab=a5}
C {lab_pin.sym} -20 1200 0 0 {name=l182 lab=a4}
C {lab_pin.sym} 20 1230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MPa5 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l185 lab=r5}
C {lab_pin.sym} 240 1200 0 0 {name=l186 lab=a4}
C {lab_pin.sym} 280 1230 0 0 {name=l187 lab=a5}
C {lab_pin.sym} 280 1200 0 0 {name=l188 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MNb5 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l189 lab=b5}
C {lab_pin.sym} 500 1200 0 0 {name=l190 lab=b4}
C {lab_pin.sym} 540 1230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MPb5 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l193 lab=r5}
C {lab_pin.sym} 760 1200 0 0 {name=l194 lab=b4}
C {lab_pin.sym} 800 1230 0 0 {name=l195 lab=b5}
C {lab_pin.sym} 800 1200 0 0 {name=l196 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MXNa5 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l197 lab=b5}
C {lab_pin.sym} 1020 1200 0 0 {name=l198 lab=a5}
C {lab_pin.sym} 1060 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MXPa5 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l201 lab=r5}
C {lab_pin.sym} 1280 1200 0 0 {name=l202 lab=a5}
C {lab_pin.sym} 1320 1230 0 0 {name=l203 lab=b5}
C {lab_pin.sym} 1320 1200 0 0 {name=l204 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MXNb5 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l205 lab=a5}
C {lab_pin.sym} 1540 1200 0 0 {name=l206 lab=b5}
C {lab_pin.sym} 1580 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1200 0 0 {name=MXPb5 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l209 lab=r5}
C {lab_pin.sym} 1800 1200 0 0 {name=l210 lab=b5}
C {lab_pin.sym} 1840 1230 0 0 {name=l211 lab=a5}
C {lab_pin.sym} 1840 1200 0 0 {name=l212 lab=rep}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R6 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l213 lab=rep}
C {lab_pin.sym} 0 1430 0 0 {name=l214 lab=r6}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MNa6 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l215 lab=a6}
C {lab_pin.sym} 240 1400 0 0 {name=l216 lab=a5}
C {lab_pin.sym} 280 1430 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MPa6 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l219 lab=r6}
C {lab_pin.sym} 500 1400 0 0 {name=l220 lab=a5}
C {lab_pin.sym} 540 1430 0 0 {name=l221 lab=a6}
C {lab_pin.sym} 540 1400 0 0 {name=l222 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MNb6 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l223 lab=b6}
C {lab_pin.sym} 760 1400 0 0 {name=l224 lab=b5}
C {lab_pin.sym} 800 1430 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=MPb6 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l227 lab=r6}
C {lab_pin.sym} 1020 1400 0 0 {name=l228 lab=b5}
C {lab_pin.sym} 1060 1430 0 0 {name=l229 lab=b6}
C {lab_pin.sym} 1060 1400 0 0 {name=l230 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MXNa6 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l231 lab=b6}
C {lab_pin.sym} 1280 1400 0 0 {name=l232 lab=a6}
C {lab_pin.sym} 1320 1430 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=MXPa6 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l235 lab=r6}
C {lab_pin.sym} 1540 1400 0 0 {name=l236 lab=a6}
C {lab_pin.sym} 1580 1430 0 0 {name=l237 lab=b6}
C {lab_pin.sym} 1580 1400 0 0 {name=l238 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1400 0 0 {name=MXNb6 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l239 lab=a6}
C {lab_pin.sym} 1800 1400 0 0 {name=l240 lab=b6}
C {lab_pin.sym} 1840 1430 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MXPb6 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l243 lab=r6}
C {lab_pin.sym} -20 1600 0 0 {name=l244 lab=b6}
C {lab_pin.sym} 20 1630 0 0 {name=l245 lab=a6}
C {lab_pin.sym} 20 1600 0 0 {name=l246 lab=rep}
C {sg13g2_pr/rppd.sym} 260 1600 0 0 {name=R7 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1570 0 0 {name=l247 lab=rep}
C {lab_pin.sym} 260 1630 0 0 {name=l248 lab=r7}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MNa7 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l249 lab=a7}
C {lab_pin.sym} 500 1600 0 0 {name=l250 lab=a6}
C {lab_pin.sym} 540 1630 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 540 1600 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1600 0 0 {name=MPa7 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l253 lab=r7}
C {lab_pin.sym} 760 1600 0 0 {name=l254 lab=a6}
C {lab_pin.sym} 800 1630 0 0 {name=l255 lab=a7}
C {lab_pin.sym} 800 1600 0 0 {name=l256 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MNb7 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l257 lab=b7}
C {lab_pin.sym} 1020 1600 0 0 {name=l258 lab=b6}
C {lab_pin.sym} 1060 1630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1060 1600 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=MPb7 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l261 lab=r7}
C {lab_pin.sym} 1280 1600 0 0 {name=l262 lab=b6}
C {lab_pin.sym} 1320 1630 0 0 {name=l263 lab=b7}
C {lab_pin.sym} 1320 1600 0 0 {name=l264 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=MXNa7 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l265 lab=b7}
C {lab_pin.sym} 1540 1600 0 0 {name=l266 lab=a7}
C {lab_pin.sym} 1580 1630 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1580 1600 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1600 0 0 {name=MXPa7 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 0 {name=l269 lab=r7}
C {lab_pin.sym} 1800 1600 0 0 {name=l270 lab=a7}
C {lab_pin.sym} 1840 1630 0 0 {name=l271 lab=b7}
C {lab_pin.sym} 1840 1600 0 0 {name=l272 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MXNb7 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l273 lab=a7}
C {lab_pin.sym} -20 1800 0 0 {name=l274 lab=b7}
C {lab_pin.sym} 20 1830 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1800 0 0 {name=MXPb7 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l277 lab=r7}
C {lab_pin.sym} 240 1800 0 0 {name=l278 lab=b7}
C {lab_pin.sym} 280 1830 0 0 {name=l279 lab=a7}
C {lab_pin.sym} 280 1800 0 0 {name=l280 lab=rep}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=R8 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1770 0 0 {name=l281 lab=rep}
C {lab_pin.sym} 520 1830 0 0 {name=l282 lab=r8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MNa8 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l283 lab=a8}
C {lab_pin.sym} 760 1800 0 0 {name=l284 lab=a7}
C {lab_pin.sym} 800 1830 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MPa8 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l287 lab=r8}
C {lab_pin.sym} 1020 1800 0 0 {name=l288 lab=a7}
C {lab_pin.sym} 1060 1830 0 0 {name=l289 lab=a8}
C {lab_pin.sym} 1060 1800 0 0 {name=l290 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MNb8 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l291 lab=b8}
C {lab_pin.sym} 1280 1800 0 0 {name=l292 lab=b7}
C {lab_pin.sym} 1320 1830 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1320 1800 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MPb8 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l295 lab=r8}
C {lab_pin.sym} 1540 1800 0 0 {name=l296 lab=b7}
C {lab_pin.sym} 1580 1830 0 0 {name=l297 lab=b8}
C {lab_pin.sym} 1580 1800 0 0 {name=l298 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1800 0 0 {name=MXNa8 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l299 lab=b8}
C {lab_pin.sym} 1800 1800 0 0 {name=l300 lab=a8}
C {lab_pin.sym} 1840 1830 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 1840 1800 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MXPa8 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l303 lab=r8}
C {lab_pin.sym} -20 2000 0 0 {name=l304 lab=a8}
C {lab_pin.sym} 20 2030 0 0 {name=l305 lab=b8}
C {lab_pin.sym} 20 2000 0 0 {name=l306 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2000 0 0 {name=MXNb8 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l307 lab=a8}
C {lab_pin.sym} 240 2000 0 0 {name=l308 lab=b8}
C {lab_pin.sym} 280 2030 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 280 2000 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=MXPb8 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l311 lab=r8}
C {lab_pin.sym} 500 2000 0 0 {name=l312 lab=b8}
C {lab_pin.sym} 540 2030 0 0 {name=l313 lab=a8}
C {lab_pin.sym} 540 2000 0 0 {name=l314 lab=rep}
C {sg13g2_pr/rppd.sym} 780 2000 0 0 {name=R9 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1970 0 0 {name=l315 lab=rep}
C {lab_pin.sym} 780 2030 0 0 {name=l316 lab=r9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=MNa9 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l317 lab=a9}
C {lab_pin.sym} 1020 2000 0 0 {name=l318 lab=a8}
C {lab_pin.sym} 1060 2030 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1060 2000 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=MPa9 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l321 lab=r9}
C {lab_pin.sym} 1280 2000 0 0 {name=l322 lab=a8}
C {lab_pin.sym} 1320 2030 0 0 {name=l323 lab=a9}
C {lab_pin.sym} 1320 2000 0 0 {name=l324 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=MNb9 l=0.5u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 0 {name=l325 lab=b9}
C {lab_pin.sym} 1540 2000 0 0 {name=l326 lab=b8}
C {lab_pin.sym} 1580 2030 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2000 0 0 {name=MPb9 l=0.5u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 0 {name=l329 lab=r9}
C {lab_pin.sym} 1800 2000 0 0 {name=l330 lab=b8}
C {lab_pin.sym} 1840 2030 0 0 {name=l331 lab=b9}
C {lab_pin.sym} 1840 2000 0 0 {name=l332 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MXNa9 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l333 lab=b9}
C {lab_pin.sym} -20 2200 0 0 {name=l334 lab=a9}
C {lab_pin.sym} 20 2230 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2200 0 0 {name=MXPa9 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l337 lab=r9}
C {lab_pin.sym} 240 2200 0 0 {name=l338 lab=a9}
C {lab_pin.sym} 280 2230 0 0 {name=l339 lab=b9}
C {lab_pin.sym} 280 2200 0 0 {name=l340 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MXNb9 l=0.5u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l341 lab=a9}
C {lab_pin.sym} 500 2200 0 0 {name=l342 lab=b9}
C {lab_pin.sym} 540 2230 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 540 2200 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2200 0 0 {name=MXPb9 l=0.5u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l345 lab=r9}
C {lab_pin.sym} 760 2200 0 0 {name=l346 lab=b9}
C {lab_pin.sym} 800 2230 0 0 {name=l347 lab=a9}
C {lab_pin.sym} 800 2200 0 0 {name=l348 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=MTN l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l349 lab=vbt}
C {lab_pin.sym} 1020 2200 0 0 {name=l350 lab=vbn}
C {lab_pin.sym} 1060 2230 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1060 2200 0 0 {name=l352 lab=vss}
T {1 uA from the reference} 1080 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2200 0 0 {name=MTD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 1280 2200 0 0 {name=l354 lab=vbt}
C {lab_pin.sym} 1320 2230 0 0 {name=l355 lab=vbt}
C {lab_pin.sym} 1320 2200 0 0 {name=l356 lab=vdd}
T {long for matching} 1340 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2200 0 0 {name=MTAIL l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 1540 2200 0 0 {name=l358 lab=vbt}
C {lab_pin.sym} 1580 2230 0 0 {name=l359 lab=tail}
C {lab_pin.sym} 1580 2200 0 0 {name=l360 lab=vdd}
T {2 uA tail sets the slew on vbp} 1600 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2200 0 0 {name=MIA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 0 {name=l361 lab=tail}
C {lab_pin.sym} 1800 2200 0 0 {name=l362 lab=vr}
C {lab_pin.sym} 1840 2230 0 0 {name=l363 lab=da}
C {lab_pin.sym} 1840 2200 0 0 {name=l364 lab=vdd}
T {input pair} 1860 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MIB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l365 lab=tail}
C {lab_pin.sym} -20 2400 0 0 {name=l366 lab=rep}
C {lab_pin.sym} 20 2430 0 0 {name=l367 lab=vbp}
C {lab_pin.sym} 20 2400 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=MLA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l369 lab=da}
C {lab_pin.sym} 240 2400 0 0 {name=l370 lab=da}
C {lab_pin.sym} 280 2430 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l372 lab=vss}
T {long mirror load for gain} 300 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=MLB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l373 lab=vbp}
C {lab_pin.sym} 500 2400 0 0 {name=l374 lab=da}
C {lab_pin.sym} 540 2430 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l376 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 2400 0 0 {name=CF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 780 2370 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 780 2430 0 0 {name=l378 lab=vbp}
T {dominant pole and vbp filter} 800 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MSU l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l379 lab=vbp}
C {lab_pin.sym} 1020 2400 0 0 {name=l380 lab=vbn}
C {lab_pin.sym} 1060 2430 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 1060 2400 0 0 {name=l382 lab=vss}
T {leak pulls vbp off vdd, 12 mV offset} 1080 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2400 0 0 {name=MVBC1 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 0 {name=l901 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1280 2400 0 0 {name=l902 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 2430 0 0 {name=l903 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2400 0 0 {name=l904 sig_type=std_logic lab=vss}
T {mirror of vbn, about 1 uA into the cascode branch} 1340 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2300 0 0 {name=MVBC2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2270 0 0 {name=l905 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 2300 0 0 {name=l906 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1520 2330 0 0 {name=l907 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1520 2300 0 0 {name=l908 sig_type=std_logic lab=vdd}
T {pmos diode, long for matching} 1540 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2300 0 0 {name=MVBC3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2270 0 0 {name=l909 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 2300 0 0 {name=l910 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1720 2330 0 0 {name=l911 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1720 2300 0 0 {name=l912 sig_type=std_logic lab=vdd}
T {copy of the branch current} 1740 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2400 0 0 {name=MVBC4 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2370 0 0 {name=l913 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1680 2400 0 0 {name=l914 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1720 2430 0 0 {name=l915 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2400 0 0 {name=l916 sig_type=std_logic lab=vss}
T {narrow long diode sets vbc a vdsat above vbn} 1740 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2400 0 0 {name=C_ur model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 2370 0 0 {name=l387 lab=ur}
C {lab_pin.sym} 1560 2430 0 0 {name=l388 lab=vss}
T {estimated wire load} 1580 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2400 0 0 {name=C_us model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l389 lab=us}
C {lab_pin.sym} 1820 2430 0 0 {name=l390 lab=vss}
T {estimated wire load} 1840 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=C_vr model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l391 lab=vr}
C {lab_pin.sym} 0 2630 0 0 {name=l392 lab=vss}
T {estimated wire load} 20 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 2600 0 0 {name=C_rep model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 2570 0 0 {name=l393 lab=rep}
C {lab_pin.sym} 260 2630 0 0 {name=l394 lab=vss}
T {estimated wire load} 280 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 2600 0 0 {name=C_tail model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 2570 0 0 {name=l395 lab=tail}
C {lab_pin.sym} 520 2630 0 0 {name=l396 lab=vss}
T {estimated wire load} 540 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 2600 0 0 {name=C_da model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 2570 0 0 {name=l397 lab=da}
C {lab_pin.sym} 780 2630 0 0 {name=l398 lab=vss}
T {estimated wire load} 800 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2600 0 0 {name=C_vbt model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 2570 0 0 {name=l399 lab=vbt}
C {lab_pin.sym} 1040 2630 0 0 {name=l400 lab=vss}
T {estimated wire load} 1060 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 2600 0 0 {name=C_enb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 0 {name=l401 lab=enb}
C {lab_pin.sym} 1300 2630 0 0 {name=l402 lab=vss}
T {estimated wire load} 1320 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2600 0 0 {name=C_a1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 2570 0 0 {name=l403 lab=a1}
C {lab_pin.sym} 1560 2630 0 0 {name=l404 lab=vss}
T {estimated wire load} 1580 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2600 0 0 {name=C_b1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l405 lab=b1}
C {lab_pin.sym} 1820 2630 0 0 {name=l406 lab=vss}
T {estimated wire load} 1840 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=C_a2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l407 lab=a2}
C {lab_pin.sym} 0 2830 0 0 {name=l408 lab=vss}
T {estimated wire load} 20 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 2800 0 0 {name=C_b2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 2770 0 0 {name=l409 lab=b2}
C {lab_pin.sym} 260 2830 0 0 {name=l410 lab=vss}
T {estimated wire load} 280 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 2800 0 0 {name=C_a3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l411 lab=a3}
C {lab_pin.sym} 520 2830 0 0 {name=l412 lab=vss}
T {estimated wire load} 540 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 2800 0 0 {name=C_b3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 2770 0 0 {name=l413 lab=b3}
C {lab_pin.sym} 780 2830 0 0 {name=l414 lab=vss}
T {estimated wire load} 800 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2800 0 0 {name=C_a4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 2770 0 0 {name=l415 lab=a4}
C {lab_pin.sym} 1040 2830 0 0 {name=l416 lab=vss}
T {estimated wire load} 1060 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 2800 0 0 {name=C_b4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 2770 0 0 {name=l417 lab=b4}
C {lab_pin.sym} 1300 2830 0 0 {name=l418 lab=vss}
T {estimated wire load} 1320 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2800 0 0 {name=C_a5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 2770 0 0 {name=l419 lab=a5}
C {lab_pin.sym} 1560 2830 0 0 {name=l420 lab=vss}
T {estimated wire load} 1580 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2800 0 0 {name=C_b5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 0 {name=l421 lab=b5}
C {lab_pin.sym} 1820 2830 0 0 {name=l422 lab=vss}
T {estimated wire load} 1840 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=C_a6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l423 lab=a6}
C {lab_pin.sym} 0 3030 0 0 {name=l424 lab=vss}
T {estimated wire load} 20 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 3000 0 0 {name=C_b6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 2970 0 0 {name=l425 lab=b6}
C {lab_pin.sym} 260 3030 0 0 {name=l426 lab=vss}
T {estimated wire load} 280 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 3000 0 0 {name=C_a7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 2970 0 0 {name=l427 lab=a7}
C {lab_pin.sym} 520 3030 0 0 {name=l428 lab=vss}
T {estimated wire load} 540 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 3000 0 0 {name=C_b7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 2970 0 0 {name=l429 lab=b7}
C {lab_pin.sym} 780 3030 0 0 {name=l430 lab=vss}
T {estimated wire load} 800 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3000 0 0 {name=C_a8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 2970 0 0 {name=l431 lab=a8}
C {lab_pin.sym} 1040 3030 0 0 {name=l432 lab=vss}
T {estimated wire load} 1060 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 3000 0 0 {name=C_b8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 2970 0 0 {name=l433 lab=b8}
C {lab_pin.sym} 1300 3030 0 0 {name=l434 lab=vss}
T {estimated wire load} 1320 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 3000 0 0 {name=C_a9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 2970 0 0 {name=l435 lab=a9}
C {lab_pin.sym} 1560 3030 0 0 {name=l436 lab=vss}
T {estimated wire load} 1580 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 3000 0 0 {name=C_b9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 0 {name=l437 lab=b9}
C {lab_pin.sym} 1820 3030 0 0 {name=l438 lab=vss}
T {estimated wire load} 1840 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=C_r1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l439 lab=r1}
C {lab_pin.sym} 0 3230 0 0 {name=l440 lab=vss}
T {estimated wire load} 20 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 3200 0 0 {name=C_r2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 3170 0 0 {name=l441 lab=r2}
C {lab_pin.sym} 260 3230 0 0 {name=l442 lab=vss}
T {estimated wire load} 280 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 3200 0 0 {name=C_r3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 3170 0 0 {name=l443 lab=r3}
C {lab_pin.sym} 520 3230 0 0 {name=l444 lab=vss}
T {estimated wire load} 540 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 3200 0 0 {name=C_r4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 3170 0 0 {name=l445 lab=r4}
C {lab_pin.sym} 780 3230 0 0 {name=l446 lab=vss}
T {estimated wire load} 800 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3200 0 0 {name=C_r5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 3170 0 0 {name=l447 lab=r5}
C {lab_pin.sym} 1040 3230 0 0 {name=l448 lab=vss}
T {estimated wire load} 1060 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 3200 0 0 {name=C_r6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 3170 0 0 {name=l449 lab=r6}
C {lab_pin.sym} 1300 3230 0 0 {name=l450 lab=vss}
T {estimated wire load} 1320 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 3200 0 0 {name=C_r7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 3170 0 0 {name=l451 lab=r7}
C {lab_pin.sym} 1560 3230 0 0 {name=l452 lab=vss}
T {estimated wire load} 1580 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 3200 0 0 {name=C_r8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 0 {name=l453 lab=r8}
C {lab_pin.sym} 1820 3230 0 0 {name=l454 lab=vss}
T {estimated wire load} 1840 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3400 0 0 {name=C_r9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l455 lab=r9}
C {lab_pin.sym} 0 3430 0 0 {name=l456 lab=vss}
T {estimated wire load} 20 3440 0 0 0.15 0.15 {}
