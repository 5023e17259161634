v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=top}
C {opin.sym} -400 20 0 0 {name=p1 lab=out}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=r1}
T {stage feed, flattens f against current} 20 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNa1 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=a9}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
T {gate area sets the node load} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPa1 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=r1}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=a9}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=top}
T {twice the n width for even edges} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNb1 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=b1}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=b9}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPb1 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 lab=r1}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=b9}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MXNa1 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=a1}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vss}
T {quarter strength coupling} 1340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MXPa1 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l23 lab=r1}
C {lab_pin.sym} 1540 0 0 0 {name=l24 lab=a1}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=top}
T {twice the n width} 1600 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MXNb1 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l27 lab=a1}
C {lab_pin.sym} 1800 0 0 0 {name=l28 lab=b1}
C {lab_pin.sym} 1840 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MXPb1 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=r1}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=b1}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=top}
C {sg13g2_pr/cap_cpara.sym} 260 200 0 0 {name=Ca1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 260 230 0 0 {name=l36 lab=vss}
T {estimated wire load} 280 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 200 0 0 {name=Cb1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 520 230 0 0 {name=l38 lab=vss}
T {estimated wire load} 540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 200 0 0 {name=Cr1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l39 lab=r1}
C {lab_pin.sym} 780 230 0 0 {name=l40 lab=vss}
T {estimated wire load} 800 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=R2 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l41 lab=top}
C {lab_pin.sym} 1040 230 0 0 {name=l42 lab=r2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNa2 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l43 lab=a2}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=a1}
C {lab_pin.sym} 1320 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MPa2 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l47 lab=r2}
C {lab_pin.sym} 1540 200 0 0 {name=l48 lab=a1}
C {lab_pin.sym} 1580 230 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MNb2 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l51 lab=b2}
C {lab_pin.sym} 1800 200 0 0 {name=l52 lab=b1}
C {lab_pin.sym} 1840 230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPb2 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l55 lab=r2}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 20 430 0 0 {name=l57 lab=b2}
C {lab_pin.sym} 20 400 0 0 {name=l58 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MXNa2 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l59 lab=b2}
C {lab_pin.sym} 240 400 0 0 {name=l60 lab=a2}
C {lab_pin.sym} 280 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MXPa2 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l63 lab=r2}
C {lab_pin.sym} 500 400 0 0 {name=l64 lab=a2}
C {lab_pin.sym} 540 430 0 0 {name=l65 lab=b2}
C {lab_pin.sym} 540 400 0 0 {name=l66 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MXNb2 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l67 lab=a2}
C {lab_pin.sym} 760 400 0 0 {name=l68 lab=b2}
C {lab_pin.sym} 800 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MXPb2 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l71 lab=r2}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=b2}
C {lab_pin.sym} 1060 430 0 0 {name=l73 lab=a2}
C {lab_pin.sym} 1060 400 0 0 {name=l74 lab=top}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=Ca2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l75 lab=a2}
C {lab_pin.sym} 1300 430 0 0 {name=l76 lab=vss}
T {estimated wire load} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 400 0 0 {name=Cb2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l77 lab=b2}
C {lab_pin.sym} 1560 430 0 0 {name=l78 lab=vss}
T {estimated wire load} 1580 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 400 0 0 {name=Cr2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l79 lab=r2}
C {lab_pin.sym} 1820 430 0 0 {name=l80 lab=vss}
T {estimated wire load} 1840 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l81 lab=top}
C {lab_pin.sym} 0 630 0 0 {name=l82 lab=r3}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MNa3 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l83 lab=a3}
C {lab_pin.sym} 240 600 0 0 {name=l84 lab=a2}
C {lab_pin.sym} 280 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MPa3 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l87 lab=r3}
C {lab_pin.sym} 500 600 0 0 {name=l88 lab=a2}
C {lab_pin.sym} 540 630 0 0 {name=l89 lab=a3}
C {lab_pin.sym} 540 600 0 0 {name=l90 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MNb3 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l91 lab=b3}
C {lab_pin.sym} 760 600 0 0 {name=l92 lab=b2}
C {lab_pin.sym} 800 630 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MPb3 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l95 lab=r3}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=b2}
C {lab_pin.sym} 1060 630 0 0 {name=l97 lab=b3}
C {lab_pin.sym} 1060 600 0 0 {name=l98 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MXNa3 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l99 lab=b3}
C {lab_pin.sym} 1280 600 0 0 {name=l100 lab=a3}
C {lab_pin.sym} 1320 630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MXPa3 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l103 lab=r3}
C {lab_pin.sym} 1540 600 0 0 {name=l104 lab=a3}
C {lab_pin.sym} 1580 630 0 0 {name=l105 lab=b3}
C {lab_pin.sym} 1580 600 0 0 {name=l106 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=MXNb3 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l107 lab=a3}
C {lab_pin.sym} 1800 600 0 0 {name=l108 lab=b3}
C {lab_pin.sym} 1840 630 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1840 600 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MXPb3 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l111 lab=r3}
C {lab_pin.sym} -20 800 0 0 {name=l112 lab=b3}
C {lab_pin.sym} 20 830 0 0 {name=l113 lab=a3}
C {lab_pin.sym} 20 800 0 0 {name=l114 lab=top}
C {sg13g2_pr/cap_cpara.sym} 260 800 0 0 {name=Ca3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l115 lab=a3}
C {lab_pin.sym} 260 830 0 0 {name=l116 lab=vss}
T {estimated wire load} 280 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=Cb3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l117 lab=b3}
C {lab_pin.sym} 520 830 0 0 {name=l118 lab=vss}
T {estimated wire load} 540 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 800 0 0 {name=Cr3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l119 lab=r3}
C {lab_pin.sym} 780 830 0 0 {name=l120 lab=vss}
T {estimated wire load} 800 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=R4 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l121 lab=top}
C {lab_pin.sym} 1040 830 0 0 {name=l122 lab=r4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MNa4 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l123 lab=a4}
C {lab_pin.sym} 1280 800 0 0 {name=l124 lab=a3}
C {lab_pin.sym} 1320 830 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MPa4 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l127 lab=r4}
C {lab_pin.sym} 1540 800 0 0 {name=l128 lab=a3}
C {lab_pin.sym} 1580 830 0 0 {name=l129 lab=a4}
C {lab_pin.sym} 1580 800 0 0 {name=l130 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=MNb4 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l131 lab=b4}
C {lab_pin.sym} 1800 800 0 0 {name=l132 lab=b3}
C {lab_pin.sym} 1840 830 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPb4 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l135 lab=r4}
C {lab_pin.sym} -20 1000 0 0 {name=l136 lab=b3}
C {lab_pin.sym} 20 1030 0 0 {name=l137 lab=b4}
C {lab_pin.sym} 20 1000 0 0 {name=l138 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MXNa4 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l139 lab=b4}
C {lab_pin.sym} 240 1000 0 0 {name=l140 lab=a4}
C {lab_pin.sym} 280 1030 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MXPa4 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l143 lab=r4}
C {lab_pin.sym} 500 1000 0 0 {name=l144 lab=a4}
C {lab_pin.sym} 540 1030 0 0 {name=l145 lab=b4}
C {lab_pin.sym} 540 1000 0 0 {name=l146 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MXNb4 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l147 lab=a4}
C {lab_pin.sym} 760 1000 0 0 {name=l148 lab=b4}
C {lab_pin.sym} 800 1030 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MXPb4 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l151 lab=r4}
C {lab_pin.sym} 1020 1000 0 0 {name=l152 lab=b4}
C {lab_pin.sym} 1060 1030 0 0 {name=l153 lab=a4}
C {lab_pin.sym} 1060 1000 0 0 {name=l154 lab=top}
C {sg13g2_pr/cap_cpara.sym} 1300 1000 0 0 {name=Ca4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l155 lab=a4}
C {lab_pin.sym} 1300 1030 0 0 {name=l156 lab=vss}
T {estimated wire load} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1000 0 0 {name=Cb4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 970 0 0 {name=l157 lab=b4}
C {lab_pin.sym} 1560 1030 0 0 {name=l158 lab=vss}
T {estimated wire load} 1580 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1000 0 0 {name=Cr4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l159 lab=r4}
C {lab_pin.sym} 1820 1030 0 0 {name=l160 lab=vss}
T {estimated wire load} 1840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R5 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l161 lab=top}
C {lab_pin.sym} 0 1230 0 0 {name=l162 lab=r5}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MNa5 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l163 lab=a5}
C {lab_pin.sym} 240 1200 0 0 {name=l164 lab=a4}
C {lab_pin.sym} 280 1230 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MPa5 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l167 lab=r5}
C {lab_pin.sym} 500 1200 0 0 {name=l168 lab=a4}
C {lab_pin.sym} 540 1230 0 0 {name=l169 lab=a5}
C {lab_pin.sym} 540 1200 0 0 {name=l170 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MNb5 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l171 lab=b5}
C {lab_pin.sym} 760 1200 0 0 {name=l172 lab=b4}
C {lab_pin.sym} 800 1230 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MPb5 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l175 lab=r5}
C {lab_pin.sym} 1020 1200 0 0 {name=l176 lab=b4}
C {lab_pin.sym} 1060 1230 0 0 {name=l177 lab=b5}
C {lab_pin.sym} 1060 1200 0 0 {name=l178 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MXNa5 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l179 lab=b5}
C {lab_pin.sym} 1280 1200 0 0 {name=l180 lab=a5}
C {lab_pin.sym} 1320 1230 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MXPa5 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l183 lab=r5}
C {lab_pin.sym} 1540 1200 0 0 {name=l184 lab=a5}
C {lab_pin.sym} 1580 1230 0 0 {name=l185 lab=b5}
C {lab_pin.sym} 1580 1200 0 0 {name=l186 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MXNb5 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l187 lab=a5}
C {lab_pin.sym} 1800 1200 0 0 {name=l188 lab=b5}
C {lab_pin.sym} 1840 1230 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1840 1200 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MXPb5 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l191 lab=r5}
C {lab_pin.sym} -20 1400 0 0 {name=l192 lab=b5}
C {lab_pin.sym} 20 1430 0 0 {name=l193 lab=a5}
C {lab_pin.sym} 20 1400 0 0 {name=l194 lab=top}
C {sg13g2_pr/cap_cpara.sym} 260 1400 0 0 {name=Ca5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=l195 lab=a5}
C {lab_pin.sym} 260 1430 0 0 {name=l196 lab=vss}
T {estimated wire load} 280 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 1400 0 0 {name=Cb5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l197 lab=b5}
C {lab_pin.sym} 520 1430 0 0 {name=l198 lab=vss}
T {estimated wire load} 540 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 1400 0 0 {name=Cr5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 1370 0 0 {name=l199 lab=r5}
C {lab_pin.sym} 780 1430 0 0 {name=l200 lab=vss}
T {estimated wire load} 800 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 1400 0 0 {name=R6 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l201 lab=top}
C {lab_pin.sym} 1040 1430 0 0 {name=l202 lab=r6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MNa6 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l203 lab=a6}
C {lab_pin.sym} 1280 1400 0 0 {name=l204 lab=a5}
C {lab_pin.sym} 1320 1430 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=MPa6 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l207 lab=r6}
C {lab_pin.sym} 1540 1400 0 0 {name=l208 lab=a5}
C {lab_pin.sym} 1580 1430 0 0 {name=l209 lab=a6}
C {lab_pin.sym} 1580 1400 0 0 {name=l210 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1400 0 0 {name=MNb6 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l211 lab=b6}
C {lab_pin.sym} 1800 1400 0 0 {name=l212 lab=b5}
C {lab_pin.sym} 1840 1430 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPb6 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l215 lab=r6}
C {lab_pin.sym} -20 1600 0 0 {name=l216 lab=b5}
C {lab_pin.sym} 20 1630 0 0 {name=l217 lab=b6}
C {lab_pin.sym} 20 1600 0 0 {name=l218 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MXNa6 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l219 lab=b6}
C {lab_pin.sym} 240 1600 0 0 {name=l220 lab=a6}
C {lab_pin.sym} 280 1630 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MXPa6 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l223 lab=r6}
C {lab_pin.sym} 500 1600 0 0 {name=l224 lab=a6}
C {lab_pin.sym} 540 1630 0 0 {name=l225 lab=b6}
C {lab_pin.sym} 540 1600 0 0 {name=l226 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MXNb6 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l227 lab=a6}
C {lab_pin.sym} 760 1600 0 0 {name=l228 lab=b6}
C {lab_pin.sym} 800 1630 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1600 0 0 {name=MXPb6 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l231 lab=r6}
C {lab_pin.sym} 1020 1600 0 0 {name=l232 lab=b6}
C {lab_pin.sym} 1060 1630 0 0 {name=l233 lab=a6}
C {lab_pin.sym} 1060 1600 0 0 {name=l234 lab=top}
C {sg13g2_pr/cap_cpara.sym} 1300 1600 0 0 {name=Ca6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 0 {name=l235 lab=a6}
C {lab_pin.sym} 1300 1630 0 0 {name=l236 lab=vss}
T {estimated wire load} 1320 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1600 0 0 {name=Cb6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 0 {name=l237 lab=b6}
C {lab_pin.sym} 1560 1630 0 0 {name=l238 lab=vss}
T {estimated wire load} 1580 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1600 0 0 {name=Cr6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l239 lab=r6}
C {lab_pin.sym} 1820 1630 0 0 {name=l240 lab=vss}
T {estimated wire load} 1840 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R7 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l241 lab=top}
C {lab_pin.sym} 0 1830 0 0 {name=l242 lab=r7}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MNa7 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l243 lab=a7}
C {lab_pin.sym} 240 1800 0 0 {name=l244 lab=a6}
C {lab_pin.sym} 280 1830 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 280 1800 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MPa7 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l247 lab=r7}
C {lab_pin.sym} 500 1800 0 0 {name=l248 lab=a6}
C {lab_pin.sym} 540 1830 0 0 {name=l249 lab=a7}
C {lab_pin.sym} 540 1800 0 0 {name=l250 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MNb7 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l251 lab=b7}
C {lab_pin.sym} 760 1800 0 0 {name=l252 lab=b6}
C {lab_pin.sym} 800 1830 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MPb7 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l255 lab=r7}
C {lab_pin.sym} 1020 1800 0 0 {name=l256 lab=b6}
C {lab_pin.sym} 1060 1830 0 0 {name=l257 lab=b7}
C {lab_pin.sym} 1060 1800 0 0 {name=l258 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MXNa7 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l259 lab=b7}
C {lab_pin.sym} 1280 1800 0 0 {name=l260 lab=a7}
C {lab_pin.sym} 1320 1830 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1320 1800 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MXPa7 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l263 lab=r7}
C {lab_pin.sym} 1540 1800 0 0 {name=l264 lab=a7}
C {lab_pin.sym} 1580 1830 0 0 {name=l265 lab=b7}
C {lab_pin.sym} 1580 1800 0 0 {name=l266 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1800 0 0 {name=MXNb7 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l267 lab=a7}
C {lab_pin.sym} 1800 1800 0 0 {name=l268 lab=b7}
C {lab_pin.sym} 1840 1830 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1840 1800 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MXPb7 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l271 lab=r7}
C {lab_pin.sym} -20 2000 0 0 {name=l272 lab=b7}
C {lab_pin.sym} 20 2030 0 0 {name=l273 lab=a7}
C {lab_pin.sym} 20 2000 0 0 {name=l274 lab=top}
C {sg13g2_pr/cap_cpara.sym} 260 2000 0 0 {name=Ca7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l275 lab=a7}
C {lab_pin.sym} 260 2030 0 0 {name=l276 lab=vss}
T {estimated wire load} 280 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 2000 0 0 {name=Cb7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l277 lab=b7}
C {lab_pin.sym} 520 2030 0 0 {name=l278 lab=vss}
T {estimated wire load} 540 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 2000 0 0 {name=Cr7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 1970 0 0 {name=l279 lab=r7}
C {lab_pin.sym} 780 2030 0 0 {name=l280 lab=vss}
T {estimated wire load} 800 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 2000 0 0 {name=R8 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1970 0 0 {name=l281 lab=top}
C {lab_pin.sym} 1040 2030 0 0 {name=l282 lab=r8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2000 0 0 {name=MNa8 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l283 lab=a8}
C {lab_pin.sym} 1280 2000 0 0 {name=l284 lab=a7}
C {lab_pin.sym} 1320 2030 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 1320 2000 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2000 0 0 {name=MPa8 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 0 {name=l287 lab=r8}
C {lab_pin.sym} 1540 2000 0 0 {name=l288 lab=a7}
C {lab_pin.sym} 1580 2030 0 0 {name=l289 lab=a8}
C {lab_pin.sym} 1580 2000 0 0 {name=l290 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2000 0 0 {name=MNb8 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 0 {name=l291 lab=b8}
C {lab_pin.sym} 1800 2000 0 0 {name=l292 lab=b7}
C {lab_pin.sym} 1840 2030 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1840 2000 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPb8 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l295 lab=r8}
C {lab_pin.sym} -20 2200 0 0 {name=l296 lab=b7}
C {lab_pin.sym} 20 2230 0 0 {name=l297 lab=b8}
C {lab_pin.sym} 20 2200 0 0 {name=l298 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2200 0 0 {name=MXNa8 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l299 lab=b8}
C {lab_pin.sym} 240 2200 0 0 {name=l300 lab=a8}
C {lab_pin.sym} 280 2230 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 280 2200 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=MXPa8 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l303 lab=r8}
C {lab_pin.sym} 500 2200 0 0 {name=l304 lab=a8}
C {lab_pin.sym} 540 2230 0 0 {name=l305 lab=b8}
C {lab_pin.sym} 540 2200 0 0 {name=l306 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2200 0 0 {name=MXNb8 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l307 lab=a8}
C {lab_pin.sym} 760 2200 0 0 {name=l308 lab=b8}
C {lab_pin.sym} 800 2230 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 800 2200 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2200 0 0 {name=MXPb8 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l311 lab=r8}
C {lab_pin.sym} 1020 2200 0 0 {name=l312 lab=b8}
C {lab_pin.sym} 1060 2230 0 0 {name=l313 lab=a8}
C {lab_pin.sym} 1060 2200 0 0 {name=l314 lab=top}
C {sg13g2_pr/cap_cpara.sym} 1300 2200 0 0 {name=Ca8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 0 {name=l315 lab=a8}
C {lab_pin.sym} 1300 2230 0 0 {name=l316 lab=vss}
T {estimated wire load} 1320 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2200 0 0 {name=Cb8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 0 {name=l317 lab=b8}
C {lab_pin.sym} 1560 2230 0 0 {name=l318 lab=vss}
T {estimated wire load} 1580 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2200 0 0 {name=Cr8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l319 lab=r8}
C {lab_pin.sym} 1820 2230 0 0 {name=l320 lab=vss}
T {estimated wire load} 1840 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R9 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l321 lab=top}
C {lab_pin.sym} 0 2430 0 0 {name=l322 lab=r9}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=MNa9 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l323 lab=a9}
C {lab_pin.sym} 240 2400 0 0 {name=l324 lab=a8}
C {lab_pin.sym} 280 2430 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MPa9 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l327 lab=r9}
C {lab_pin.sym} 500 2400 0 0 {name=l328 lab=a8}
C {lab_pin.sym} 540 2430 0 0 {name=l329 lab=a9}
C {lab_pin.sym} 540 2400 0 0 {name=l330 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2400 0 0 {name=MNb9 l=0.5u w=19.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l331 lab=b9}
C {lab_pin.sym} 760 2400 0 0 {name=l332 lab=b8}
C {lab_pin.sym} 800 2430 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 800 2400 0 0 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2400 0 0 {name=MPb9 l=0.5u w=38.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l335 lab=r9}
C {lab_pin.sym} 1020 2400 0 0 {name=l336 lab=b8}
C {lab_pin.sym} 1060 2430 0 0 {name=l337 lab=b9}
C {lab_pin.sym} 1060 2400 0 0 {name=l338 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2400 0 0 {name=MXNa9 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 0 {name=l339 lab=b9}
C {lab_pin.sym} 1280 2400 0 0 {name=l340 lab=a9}
C {lab_pin.sym} 1320 2430 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 1320 2400 0 0 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2400 0 0 {name=MXPa9 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 0 {name=l343 lab=r9}
C {lab_pin.sym} 1540 2400 0 0 {name=l344 lab=a9}
C {lab_pin.sym} 1580 2430 0 0 {name=l345 lab=b9}
C {lab_pin.sym} 1580 2400 0 0 {name=l346 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2400 0 0 {name=MXNb9 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2370 0 0 {name=l347 lab=a9}
C {lab_pin.sym} 1800 2400 0 0 {name=l348 lab=b9}
C {lab_pin.sym} 1840 2430 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 1840 2400 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MXPb9 l=0.5u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l351 lab=r9}
C {lab_pin.sym} -20 2600 0 0 {name=l352 lab=b9}
C {lab_pin.sym} 20 2630 0 0 {name=l353 lab=a9}
C {lab_pin.sym} 20 2600 0 0 {name=l354 lab=top}
C {sg13g2_pr/cap_cpara.sym} 260 2600 0 0 {name=Ca9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 2570 0 0 {name=l355 lab=a9}
C {lab_pin.sym} 260 2630 0 0 {name=l356 lab=vss}
T {estimated wire load} 280 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 2600 0 0 {name=Cb9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 2570 0 0 {name=l357 lab=b9}
C {lab_pin.sym} 520 2630 0 0 {name=l358 lab=vss}
T {estimated wire load} 540 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 2600 0 0 {name=Cr9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 2570 0 0 {name=l359 lab=r9}
C {lab_pin.sym} 780 2630 0 0 {name=l360 lab=vss}
T {estimated wire load} 800 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l361 lab=enb}
C {lab_pin.sym} 1020 2600 0 0 {name=l362 lab=en}
C {lab_pin.sym} 1060 2630 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 1060 2600 0 0 {name=l364 lab=vss}
T {static enable inverter, minimum} 1080 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2600 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 1280 2600 0 0 {name=l366 lab=en}
C {lab_pin.sym} 1320 2630 0 0 {name=l367 lab=enb}
C {lab_pin.sym} 1320 2600 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=MSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 0 {name=l369 lab=a1}
C {lab_pin.sym} 1540 2600 0 0 {name=l370 lab=enb}
C {lab_pin.sym} 1580 2630 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 1580 2600 0 0 {name=l372 lab=vss}
T {holds a1 and b2 low, which agree with each other} 1600 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2600 0 0 {name=MSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2570 0 0 {name=l373 lab=b2}
C {lab_pin.sym} 1800 2600 0 0 {name=l374 lab=enb}
C {lab_pin.sym} 1840 2630 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1840 2600 0 0 {name=l376 lab=vss}
T {overrides one ring inverter} 1860 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=Cenb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l377 lab=enb}
C {lab_pin.sym} 0 2830 0 0 {name=l378 lab=vss}
T {estimated wire load} 20 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2800 0 0 {name=MLA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 0 {name=l379 lab=x}
C {lab_pin.sym} 240 2800 0 0 {name=l380 lab=a5}
C {lab_pin.sym} 280 2830 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 280 2800 0 0 {name=l382 lab=vss}
T {wide to win over the loads at 0.47 V gate drive} 300 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2800 0 0 {name=MLB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 0 {name=l383 lab=xb}
C {lab_pin.sym} 500 2800 0 0 {name=l384 lab=b5}
C {lab_pin.sym} 540 2830 0 0 {name=l385 lab=vss}
C {lab_pin.sym} 540 2800 0 0 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2800 0 0 {name=MLPA l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 760 2800 0 0 {name=l388 lab=xb}
C {lab_pin.sym} 800 2830 0 0 {name=l389 lab=x}
C {lab_pin.sym} 800 2800 0 0 {name=l390 lab=vdd}
T {weak latch loads} 820 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=MLPB l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 1020 2800 0 0 {name=l392 lab=x}
C {lab_pin.sym} 1060 2830 0 0 {name=l393 lab=xb}
C {lab_pin.sym} 1060 2800 0 0 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2800 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 0 {name=l395 lab=out}
C {lab_pin.sym} 1280 2800 0 0 {name=l396 lab=x}
C {lab_pin.sym} 1320 2830 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 1320 2800 0 0 {name=l398 lab=vss}
T {minimum buffer} 1340 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2800 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 1540 2800 0 0 {name=l400 lab=x}
C {lab_pin.sym} 1580 2830 0 0 {name=l401 lab=out}
C {lab_pin.sym} 1580 2800 0 0 {name=l402 lab=vdd}
T {drives one flip-flop clock} 1600 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2800 0 0 {name=Cx model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 0 {name=l403 lab=x}
C {lab_pin.sym} 1820 2830 0 0 {name=l404 lab=vss}
T {estimated wire load} 1840 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=Cxb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l405 lab=xb}
C {lab_pin.sym} 0 3030 0 0 {name=l406 lab=vss}
T {estimated wire load} 20 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 3000 0 0 {name=Cout model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 2970 0 0 {name=l407 lab=out}
C {lab_pin.sym} 260 3030 0 0 {name=l408 lab=vss}
T {estimated wire load} 280 3040 0 0 0.15 0.15 {}
