v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p100 lab=ctl}
C {opin.sym} -400 -580 0 0 {name=p101 lab=ph0}
C {opin.sym} -400 -560 0 0 {name=p102 lab=ph1}
C {opin.sym} -400 -540 0 0 {name=p103 lab=ph2}
C {opin.sym} -400 -520 0 0 {name=p104 lab=ph3}
C {opin.sym} -400 -500 0 0 {name=p105 lab=ph4}
C {opin.sym} -400 -480 0 0 {name=p106 lab=ph5}
C {opin.sym} -400 -460 0 0 {name=p107 lab=ph6}
C {opin.sym} -400 -440 0 0 {name=p108 lab=ph7}
C {opin.sym} -400 -420 0 0 {name=p109 lab=ph8}
C {ipin.sym} -400 -400 0 0 {name=p110 lab=vbn}
C {ipin.sym} -400 -380 0 0 {name=p111 lab=vbc}
C {ipin.sym} -400 -360 0 0 {name=p112 lab=en}
C {iopin.sym} -400 -340 0 0 {name=p113 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPH0 l=1.9u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=p1 lab=pu0}
C {lab_pin.sym} 20 -330 0 0 {name=p2 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=p3 lab=vbp}
C {lab_pin.sym} 20 -300 0 0 {name=p4 lab=vdd}
T {rising-edge current at fH, about 0.5 uA} 40 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPW0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=p5 lab=ps0}
C {lab_pin.sym} 20 -230 0 0 {name=p6 lab=pu0}
C {lab_pin.sym} -20 -200 0 0 {name=p7 lab=ctlb}
C {lab_pin.sym} 20 -200 0 0 {name=p8 lab=vdd}
T {minimum switch} 40 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPL0 l=2.9u w=0.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=p9 lab=ps0}
C {lab_pin.sym} 220 -230 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=p11 lab=vbp}
C {lab_pin.sym} 220 -200 0 0 {name=p12 lab=vdd}
T {rising-edge current at fL, about 0.13 uA} 240 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPI0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=p13 lab=ph0}
C {lab_pin.sym} 20 -130 0 0 {name=p14 lab=ps0}
C {lab_pin.sym} -20 -100 0 0 {name=p15 lab=ph8}
C {lab_pin.sym} 20 -100 0 0 {name=p16 lab=vdd}
T {wide so its low threshold evens the rising and falling intervals} 40 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p17 lab=ph0}
C {lab_pin.sym} 20 30 0 0 {name=p18 lab=ns0}
C {lab_pin.sym} -20 0 0 0 {name=p19 lab=ph8}
C {lab_pin.sym} 20 0 0 0 {name=p20 lab=vss}
T {small input load} 40 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNC0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=p21 lab=ns0}
C {lab_pin.sym} 20 130 0 0 {name=p22 lab=nt0}
C {lab_pin.sym} -20 100 0 0 {name=p23 lab=vbc}
C {lab_pin.sym} 20 100 0 0 {name=p24 lab=vss}
T {cascode, low Vgs at fH current} 40 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNL0 l=12.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=p25 lab=nt0}
C {lab_pin.sym} 220 230 0 0 {name=p26 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=p27 lab=vbn}
C {lab_pin.sym} 220 200 0 0 {name=p28 lab=vss}
T {falling-edge current at fL, long for a 1/50 ratio to vbn} 240 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNW0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p29 lab=nt0}
C {lab_pin.sym} 20 230 0 0 {name=p30 lab=nu0}
C {lab_pin.sym} -20 200 0 0 {name=p31 lab=ctl}
C {lab_pin.sym} 20 200 0 0 {name=p32 lab=vss}
T {minimum switch} 40 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNH0 l=5.2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p33 lab=nu0}
C {lab_pin.sym} 20 330 0 0 {name=p34 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=p35 lab=vbn}
C {lab_pin.sym} 20 300 0 0 {name=p36 lab=vss}
T {falling-edge current at fH, about 0.37 uA} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=CW0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=p37 lab=ph0}
C {lab_pin.sym} 200 30 0 0 {name=p38 lab=vss}
T {estimated wire load} 240 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPH1 l=1.9u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=p39 lab=pu1}
C {lab_pin.sym} 420 -330 0 0 {name=p40 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=p41 lab=vbp}
C {lab_pin.sym} 420 -300 0 0 {name=p42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPW1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=p43 lab=ps1}
C {lab_pin.sym} 420 -230 0 0 {name=p44 lab=pu1}
C {lab_pin.sym} 380 -200 0 0 {name=p45 lab=ctlb}
C {lab_pin.sym} 420 -200 0 0 {name=p46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPL1 l=2.9u w=0.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=p47 lab=ps1}
C {lab_pin.sym} 620 -230 0 0 {name=p48 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=p49 lab=vbp}
C {lab_pin.sym} 620 -200 0 0 {name=p50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPI1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=p51 lab=ph1}
C {lab_pin.sym} 420 -130 0 0 {name=p52 lab=ps1}
C {lab_pin.sym} 380 -100 0 0 {name=p53 lab=ph0}
C {lab_pin.sym} 420 -100 0 0 {name=p54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p55 lab=ph1}
C {lab_pin.sym} 420 30 0 0 {name=p56 lab=ns1}
C {lab_pin.sym} 380 0 0 0 {name=p57 lab=ph0}
C {lab_pin.sym} 420 0 0 0 {name=p58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNC1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=p59 lab=ns1}
C {lab_pin.sym} 420 130 0 0 {name=p60 lab=nt1}
C {lab_pin.sym} 380 100 0 0 {name=p61 lab=vbc}
C {lab_pin.sym} 420 100 0 0 {name=p62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNL1 l=12.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p63 lab=nt1}
C {lab_pin.sym} 620 230 0 0 {name=p64 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=p65 lab=vbn}
C {lab_pin.sym} 620 200 0 0 {name=p66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNW1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=p67 lab=nt1}
C {lab_pin.sym} 420 230 0 0 {name=p68 lab=nu1}
C {lab_pin.sym} 380 200 0 0 {name=p69 lab=ctl}
C {lab_pin.sym} 420 200 0 0 {name=p70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNH1 l=5.2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=p71 lab=nu1}
C {lab_pin.sym} 420 330 0 0 {name=p72 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=p73 lab=vbn}
C {lab_pin.sym} 420 300 0 0 {name=p74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=p75 lab=ph1}
C {lab_pin.sym} 600 30 0 0 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPH2 l=1.9u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=p77 lab=pu2}
C {lab_pin.sym} 820 -330 0 0 {name=p78 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=p79 lab=vbp}
C {lab_pin.sym} 820 -300 0 0 {name=p80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPW2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=p81 lab=ps2}
C {lab_pin.sym} 820 -230 0 0 {name=p82 lab=pu2}
C {lab_pin.sym} 780 -200 0 0 {name=p83 lab=ctlb}
C {lab_pin.sym} 820 -200 0 0 {name=p84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPL2 l=2.9u w=0.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=p85 lab=ps2}
C {lab_pin.sym} 1020 -230 0 0 {name=p86 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=p87 lab=vbp}
C {lab_pin.sym} 1020 -200 0 0 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPI2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=p89 lab=ph2}
C {lab_pin.sym} 820 -130 0 0 {name=p90 lab=ps2}
C {lab_pin.sym} 780 -100 0 0 {name=p91 lab=ph1}
C {lab_pin.sym} 820 -100 0 0 {name=p92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=p93 lab=ph2}
C {lab_pin.sym} 820 30 0 0 {name=p94 lab=ns2}
C {lab_pin.sym} 780 0 0 0 {name=p95 lab=ph1}
C {lab_pin.sym} 820 0 0 0 {name=p96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNC2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=p97 lab=ns2}
C {lab_pin.sym} 820 130 0 0 {name=p98 lab=nt2}
C {lab_pin.sym} 780 100 0 0 {name=p99 lab=vbc}
C {lab_pin.sym} 820 100 0 0 {name=p100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNL2 l=12.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=p101 lab=nt2}
C {lab_pin.sym} 1020 230 0 0 {name=p102 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=p103 lab=vbn}
C {lab_pin.sym} 1020 200 0 0 {name=p104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNW2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=p105 lab=nt2}
C {lab_pin.sym} 820 230 0 0 {name=p106 lab=nu2}
C {lab_pin.sym} 780 200 0 0 {name=p107 lab=ctl}
C {lab_pin.sym} 820 200 0 0 {name=p108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNH2 l=5.2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=p109 lab=nu2}
C {lab_pin.sym} 820 330 0 0 {name=p110 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=p111 lab=vbn}
C {lab_pin.sym} 820 300 0 0 {name=p112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=p113 lab=ph2}
C {lab_pin.sym} 1000 30 0 0 {name=p114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPH3 l=1.9u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=p115 lab=pu3}
C {lab_pin.sym} 1220 -330 0 0 {name=p116 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=p117 lab=vbp}
C {lab_pin.sym} 1220 -300 0 0 {name=p118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPW3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=p119 lab=ps3}
C {lab_pin.sym} 1220 -230 0 0 {name=p120 lab=pu3}
C {lab_pin.sym} 1180 -200 0 0 {name=p121 lab=ctlb}
C {lab_pin.sym} 1220 -200 0 0 {name=p122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPL3 l=2.9u w=0.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=p123 lab=ps3}
C {lab_pin.sym} 1420 -230 0 0 {name=p124 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=p125 lab=vbp}
C {lab_pin.sym} 1420 -200 0 0 {name=p126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPI3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=p127 lab=ph3}
C {lab_pin.sym} 1220 -130 0 0 {name=p128 lab=ps3}
C {lab_pin.sym} 1180 -100 0 0 {name=p129 lab=ph2}
C {lab_pin.sym} 1220 -100 0 0 {name=p130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p131 lab=ph3}
C {lab_pin.sym} 1220 30 0 0 {name=p132 lab=ns3}
C {lab_pin.sym} 1180 0 0 0 {name=p133 lab=ph2}
C {lab_pin.sym} 1220 0 0 0 {name=p134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=p135 lab=ns3}
C {lab_pin.sym} 1220 130 0 0 {name=p136 lab=nt3}
C {lab_pin.sym} 1180 100 0 0 {name=p137 lab=vbc}
C {lab_pin.sym} 1220 100 0 0 {name=p138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNL3 l=12.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=p139 lab=nt3}
C {lab_pin.sym} 1420 230 0 0 {name=p140 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=p141 lab=vbn}
C {lab_pin.sym} 1420 200 0 0 {name=p142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNW3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=p143 lab=nt3}
C {lab_pin.sym} 1220 230 0 0 {name=p144 lab=nu3}
C {lab_pin.sym} 1180 200 0 0 {name=p145 lab=ctl}
C {lab_pin.sym} 1220 200 0 0 {name=p146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNH3 l=5.2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=p147 lab=nu3}
C {lab_pin.sym} 1220 330 0 0 {name=p148 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=p149 lab=vbn}
C {lab_pin.sym} 1220 300 0 0 {name=p150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=p151 lab=ph3}
C {lab_pin.sym} 1400 30 0 0 {name=p152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPH4 l=1.9u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=p153 lab=pu4}
C {lab_pin.sym} 1620 -330 0 0 {name=p154 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=p155 lab=vbp}
C {lab_pin.sym} 1620 -300 0 0 {name=p156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPW4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=p157 lab=ps4}
C {lab_pin.sym} 1620 -230 0 0 {name=p158 lab=pu4}
C {lab_pin.sym} 1580 -200 0 0 {name=p159 lab=ctlb}
C {lab_pin.sym} 1620 -200 0 0 {name=p160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPL4 l=2.9u w=0.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=p161 lab=ps4}
C {lab_pin.sym} 1820 -230 0 0 {name=p162 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=p163 lab=vbp}
C {lab_pin.sym} 1820 -200 0 0 {name=p164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MPI4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=p165 lab=ph4}
C {lab_pin.sym} 1620 -130 0 0 {name=p166 lab=ps4}
C {lab_pin.sym} 1580 -100 0 0 {name=p167 lab=ph3}
C {lab_pin.sym} 1620 -100 0 0 {name=p168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=p169 lab=ph4}
C {lab_pin.sym} 1620 30 0 0 {name=p170 lab=ns4}
C {lab_pin.sym} 1580 0 0 0 {name=p171 lab=ph3}
C {lab_pin.sym} 1620 0 0 0 {name=p172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MNC4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=p173 lab=ns4}
C {lab_pin.sym} 1620 130 0 0 {name=p174 lab=nt4}
C {lab_pin.sym} 1580 100 0 0 {name=p175 lab=vbc}
C {lab_pin.sym} 1620 100 0 0 {name=p176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNL4 l=12.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=p177 lab=nt4}
C {lab_pin.sym} 1820 230 0 0 {name=p178 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=p179 lab=vbn}
C {lab_pin.sym} 1820 200 0 0 {name=p180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNW4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=p181 lab=nt4}
C {lab_pin.sym} 1620 230 0 0 {name=p182 lab=nu4}
C {lab_pin.sym} 1580 200 0 0 {name=p183 lab=ctl}
C {lab_pin.sym} 1620 200 0 0 {name=p184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNH4 l=5.2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=p185 lab=nu4}
C {lab_pin.sym} 1620 330 0 0 {name=p186 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=p187 lab=vbn}
C {lab_pin.sym} 1620 300 0 0 {name=p188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=p189 lab=ph4}
C {lab_pin.sym} 1800 30 0 0 {name=p190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MPH5 l=1.9u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 0 {name=p191 lab=pu5}
C {lab_pin.sym} 2020 -330 0 0 {name=p192 lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=p193 lab=vbp}
C {lab_pin.sym} 2020 -300 0 0 {name=p194 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPW5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 0 {name=p195 lab=ps5}
C {lab_pin.sym} 2020 -230 0 0 {name=p196 lab=pu5}
C {lab_pin.sym} 1980 -200 0 0 {name=p197 lab=ctlb}
C {lab_pin.sym} 2020 -200 0 0 {name=p198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MPL5 l=2.9u w=0.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 0 {name=p199 lab=ps5}
C {lab_pin.sym} 2220 -230 0 0 {name=p200 lab=vdd}
C {lab_pin.sym} 2180 -200 0 0 {name=p201 lab=vbp}
C {lab_pin.sym} 2220 -200 0 0 {name=p202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MPI5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 0 {name=p203 lab=ph5}
C {lab_pin.sym} 2020 -130 0 0 {name=p204 lab=ps5}
C {lab_pin.sym} 1980 -100 0 0 {name=p205 lab=ph4}
C {lab_pin.sym} 2020 -100 0 0 {name=p206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=p207 lab=ph5}
C {lab_pin.sym} 2020 30 0 0 {name=p208 lab=ns5}
C {lab_pin.sym} 1980 0 0 0 {name=p209 lab=ph4}
C {lab_pin.sym} 2020 0 0 0 {name=p210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNC5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=p211 lab=ns5}
C {lab_pin.sym} 2020 130 0 0 {name=p212 lab=nt5}
C {lab_pin.sym} 1980 100 0 0 {name=p213 lab=vbc}
C {lab_pin.sym} 2020 100 0 0 {name=p214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MNL5 l=12.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=p215 lab=nt5}
C {lab_pin.sym} 2220 230 0 0 {name=p216 lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=p217 lab=vbn}
C {lab_pin.sym} 2220 200 0 0 {name=p218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNW5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=p219 lab=nt5}
C {lab_pin.sym} 2020 230 0 0 {name=p220 lab=nu5}
C {lab_pin.sym} 1980 200 0 0 {name=p221 lab=ctl}
C {lab_pin.sym} 2020 200 0 0 {name=p222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNH5 l=5.2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=p223 lab=nu5}
C {lab_pin.sym} 2020 330 0 0 {name=p224 lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=p225 lab=vbn}
C {lab_pin.sym} 2020 300 0 0 {name=p226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=p227 lab=ph5}
C {lab_pin.sym} 2200 30 0 0 {name=p228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MPH6 l=1.9u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 0 {name=p229 lab=pu6}
C {lab_pin.sym} 2420 -330 0 0 {name=p230 lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=p231 lab=vbp}
C {lab_pin.sym} 2420 -300 0 0 {name=p232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPW6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 0 {name=p233 lab=ps6}
C {lab_pin.sym} 2420 -230 0 0 {name=p234 lab=pu6}
C {lab_pin.sym} 2380 -200 0 0 {name=p235 lab=ctlb}
C {lab_pin.sym} 2420 -200 0 0 {name=p236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MPL6 l=2.9u w=0.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -170 0 0 {name=p237 lab=ps6}
C {lab_pin.sym} 2620 -230 0 0 {name=p238 lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=p239 lab=vbp}
C {lab_pin.sym} 2620 -200 0 0 {name=p240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MPI6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 0 {name=p241 lab=ph6}
C {lab_pin.sym} 2420 -130 0 0 {name=p242 lab=ps6}
C {lab_pin.sym} 2380 -100 0 0 {name=p243 lab=ph5}
C {lab_pin.sym} 2420 -100 0 0 {name=p244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=p245 lab=ph6}
C {lab_pin.sym} 2420 30 0 0 {name=p246 lab=ns6}
C {lab_pin.sym} 2380 0 0 0 {name=p247 lab=ph5}
C {lab_pin.sym} 2420 0 0 0 {name=p248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNC6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=p249 lab=ns6}
C {lab_pin.sym} 2420 130 0 0 {name=p250 lab=nt6}
C {lab_pin.sym} 2380 100 0 0 {name=p251 lab=vbc}
C {lab_pin.sym} 2420 100 0 0 {name=p252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MNL6 l=12.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=p253 lab=nt6}
C {lab_pin.sym} 2620 230 0 0 {name=p254 lab=vss}
C {lab_pin.sym} 2580 200 0 0 {name=p255 lab=vbn}
C {lab_pin.sym} 2620 200 0 0 {name=p256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNW6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=p257 lab=nt6}
C {lab_pin.sym} 2420 230 0 0 {name=p258 lab=nu6}
C {lab_pin.sym} 2380 200 0 0 {name=p259 lab=ctl}
C {lab_pin.sym} 2420 200 0 0 {name=p260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNH6 l=5.2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=p261 lab=nu6}
C {lab_pin.sym} 2420 330 0 0 {name=p262 lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=p263 lab=vbn}
C {lab_pin.sym} 2420 300 0 0 {name=p264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=p265 lab=ph6}
C {lab_pin.sym} 2600 30 0 0 {name=p266 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MPH7 l=1.9u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 0 {name=p267 lab=pu7}
C {lab_pin.sym} 2820 -330 0 0 {name=p268 lab=vdd}
C {lab_pin.sym} 2780 -300 0 0 {name=p269 lab=vbp}
C {lab_pin.sym} 2820 -300 0 0 {name=p270 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MPW7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -170 0 0 {name=p271 lab=ps7}
C {lab_pin.sym} 2820 -230 0 0 {name=p272 lab=pu7}
C {lab_pin.sym} 2780 -200 0 0 {name=p273 lab=ctlb}
C {lab_pin.sym} 2820 -200 0 0 {name=p274 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MPL7 l=2.9u w=0.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 0 {name=p275 lab=ps7}
C {lab_pin.sym} 3020 -230 0 0 {name=p276 lab=vdd}
C {lab_pin.sym} 2980 -200 0 0 {name=p277 lab=vbp}
C {lab_pin.sym} 3020 -200 0 0 {name=p278 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MPI7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -70 0 0 {name=p279 lab=ph7}
C {lab_pin.sym} 2820 -130 0 0 {name=p280 lab=ps7}
C {lab_pin.sym} 2780 -100 0 0 {name=p281 lab=ph6}
C {lab_pin.sym} 2820 -100 0 0 {name=p282 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=p283 lab=ph7}
C {lab_pin.sym} 2820 30 0 0 {name=p284 lab=ns7}
C {lab_pin.sym} 2780 0 0 0 {name=p285 lab=ph6}
C {lab_pin.sym} 2820 0 0 0 {name=p286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MNC7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=p287 lab=ns7}
C {lab_pin.sym} 2820 130 0 0 {name=p288 lab=nt7}
C {lab_pin.sym} 2780 100 0 0 {name=p289 lab=vbc}
C {lab_pin.sym} 2820 100 0 0 {name=p290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MNL7 l=12.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=p291 lab=nt7}
C {lab_pin.sym} 3020 230 0 0 {name=p292 lab=vss}
C {lab_pin.sym} 2980 200 0 0 {name=p293 lab=vbn}
C {lab_pin.sym} 3020 200 0 0 {name=p294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MNW7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=p295 lab=nt7}
C {lab_pin.sym} 2820 230 0 0 {name=p296 lab=nu7}
C {lab_pin.sym} 2780 200 0 0 {name=p297 lab=ctl}
C {lab_pin.sym} 2820 200 0 0 {name=p298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNH7 l=5.2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=p299 lab=nu7}
C {lab_pin.sym} 2820 330 0 0 {name=p300 lab=vss}
C {lab_pin.sym} 2780 300 0 0 {name=p301 lab=vbn}
C {lab_pin.sym} 2820 300 0 0 {name=p302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=p303 lab=ph7}
C {lab_pin.sym} 3000 30 0 0 {name=p304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MPH8 l=1.9u w=0.53u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -270 0 0 {name=p305 lab=pu8}
C {lab_pin.sym} 3220 -330 0 0 {name=p306 lab=vdd}
C {lab_pin.sym} 3180 -300 0 0 {name=p307 lab=vbp}
C {lab_pin.sym} 3220 -300 0 0 {name=p308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=MPW8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -170 0 0 {name=p309 lab=ps8}
C {lab_pin.sym} 3220 -230 0 0 {name=p310 lab=pu8}
C {lab_pin.sym} 3180 -200 0 0 {name=p311 lab=ctlb}
C {lab_pin.sym} 3220 -200 0 0 {name=p312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -200 0 0 {name=MPL8 l=2.9u w=0.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -170 0 0 {name=p313 lab=ps8}
C {lab_pin.sym} 3420 -230 0 0 {name=p314 lab=vdd}
C {lab_pin.sym} 3380 -200 0 0 {name=p315 lab=vbp}
C {lab_pin.sym} 3420 -200 0 0 {name=p316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=MPI8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -70 0 0 {name=p317 lab=ph8}
C {lab_pin.sym} 3220 -130 0 0 {name=p318 lab=ps8}
C {lab_pin.sym} 3180 -100 0 0 {name=p319 lab=ph7}
C {lab_pin.sym} 3220 -100 0 0 {name=p320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MNI8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=p321 lab=ph8}
C {lab_pin.sym} 3220 30 0 0 {name=p322 lab=ns8}
C {lab_pin.sym} 3180 0 0 0 {name=p323 lab=ph7}
C {lab_pin.sym} 3220 0 0 0 {name=p324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MNC8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 0 {name=p325 lab=ns8}
C {lab_pin.sym} 3220 130 0 0 {name=p326 lab=nt8}
C {lab_pin.sym} 3180 100 0 0 {name=p327 lab=vbc}
C {lab_pin.sym} 3220 100 0 0 {name=p328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 200 0 0 {name=MNL8 l=12.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 170 0 0 {name=p329 lab=nt8}
C {lab_pin.sym} 3420 230 0 0 {name=p330 lab=vss}
C {lab_pin.sym} 3380 200 0 0 {name=p331 lab=vbn}
C {lab_pin.sym} 3420 200 0 0 {name=p332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MNW8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=p333 lab=nt8}
C {lab_pin.sym} 3220 230 0 0 {name=p334 lab=nu8}
C {lab_pin.sym} 3180 200 0 0 {name=p335 lab=ctl}
C {lab_pin.sym} 3220 200 0 0 {name=p336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MNH8 l=5.2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=p337 lab=nu8}
C {lab_pin.sym} 3220 330 0 0 {name=p338 lab=vss}
C {lab_pin.sym} 3180 300 0 0 {name=p339 lab=vbn}
C {lab_pin.sym} 3220 300 0 0 {name=p340 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=p341 lab=ph8}
C {lab_pin.sym} 3400 30 0 0 {name=p342 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 0 {name=MPD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -270 0 0 {name=p343 lab=vbp}
C {lab_pin.sym} -780 -330 0 0 {name=p344 lab=vdd}
C {lab_pin.sym} -820 -300 0 0 {name=p345 lab=vbp}
C {lab_pin.sym} -780 -300 0 0 {name=p346 lab=vdd}
T {rising-edge reference diode, 1 uA} -760 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -270 0 0 {name=p347 lab=vbp}
C {lab_pin.sym} -580 -330 0 0 {name=p348 lab=vdd}
C {lab_pin.sym} -620 -300 0 0 {name=p349 lab=en}
C {lab_pin.sym} -580 -300 0 0 {name=p350 lab=vdd}
T {parks vbp at vdd when disabled} -560 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -100 0 0 {name=MRC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -130 0 0 {name=p351 lab=vbp}
C {lab_pin.sym} -780 -70 0 0 {name=p352 lab=rc}
C {lab_pin.sym} -820 -100 0 0 {name=p353 lab=vbc}
C {lab_pin.sym} -780 -100 0 0 {name=p354 lab=vss}
T {same cascode as the ring legs} -760 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=MRE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -30 0 0 {name=p355 lab=rc}
C {lab_pin.sym} -780 30 0 0 {name=p356 lab=re}
C {lab_pin.sym} -820 0 0 0 {name=p357 lab=en}
C {lab_pin.sym} -780 0 0 0 {name=p358 lab=vss}
T {minimum switch} -760 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=MRM l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 70 0 0 {name=p359 lab=re}
C {lab_pin.sym} -780 130 0 0 {name=p360 lab=vss}
C {lab_pin.sym} -820 100 0 0 {name=p361 lab=vbn}
C {lab_pin.sym} -780 100 0 0 {name=p362 lab=vss}
T {reference current from vbn} -760 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 300 0 0 {name=MCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 330 0 0 {name=p363 lab=ctlb}
C {lab_pin.sym} -780 270 0 0 {name=p364 lab=vdd}
C {lab_pin.sym} -820 300 0 0 {name=p365 lab=ctl}
C {lab_pin.sym} -780 300 0 0 {name=p366 lab=vdd}
T {minimum inverter} -760 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 400 0 0 {name=MCN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 370 0 0 {name=p367 lab=ctlb}
C {lab_pin.sym} -780 430 0 0 {name=p368 lab=vss}
C {lab_pin.sym} -820 400 0 0 {name=p369 lab=ctl}
C {lab_pin.sym} -780 400 0 0 {name=p370 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 330 0 0 {name=p371 lab=enb}
C {lab_pin.sym} -580 270 0 0 {name=p372 lab=vdd}
C {lab_pin.sym} -620 300 0 0 {name=p373 lab=en}
C {lab_pin.sym} -580 300 0 0 {name=p374 lab=vdd}
T {minimum inverter} -560 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 400 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=p375 lab=enb}
C {lab_pin.sym} -580 430 0 0 {name=p376 lab=vss}
C {lab_pin.sym} -620 400 0 0 {name=p377 lab=en}
C {lab_pin.sym} -580 400 0 0 {name=p378 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=MRS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 70 0 0 {name=p379 lab=ph0}
C {lab_pin.sym} -580 130 0 0 {name=p380 lab=vss}
C {lab_pin.sym} -620 100 0 0 {name=p381 lab=enb}
C {lab_pin.sym} -580 100 0 0 {name=p382 lab=vss}
T {disabled state ph0 low, odd taps high, for a clean start} -560 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MRS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=p383 lab=ph1}
C {lab_pin.sym} 620 -430 0 0 {name=p384 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=p385 lab=en}
C {lab_pin.sym} 620 -400 0 0 {name=p386 lab=vdd}
T {minimum size} 640 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MRS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=p387 lab=ph3}
C {lab_pin.sym} 1420 -430 0 0 {name=p388 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=p389 lab=en}
C {lab_pin.sym} 1420 -400 0 0 {name=p390 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MRS5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=p391 lab=ph5}
C {lab_pin.sym} 2220 -430 0 0 {name=p392 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=p393 lab=en}
C {lab_pin.sym} 2220 -400 0 0 {name=p394 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MRS7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 0 {name=p395 lab=ph7}
C {lab_pin.sym} 3020 -430 0 0 {name=p396 lab=vdd}
C {lab_pin.sym} 2980 -400 0 0 {name=p397 lab=en}
C {lab_pin.sym} 3020 -400 0 0 {name=p398 lab=vdd}
