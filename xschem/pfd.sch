v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p10 lab=a}
C {ipin.sym} -400 -80 0 0 {name=p11 lab=b}
C {opin.sym} -400 -60 0 0 {name=p12 lab=up}
C {opin.sym} -400 -40 0 0 {name=p13 lab=dn}
C {ipin.sym} -400 -20 0 0 {name=p14 lab=en}
C {iopin.sym} -400 0 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPAU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=pu}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {small input load, a half period to precharge} 40 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPRU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=pu}
C {lab_pin.sym} 20 -170 0 0 {name=l6 sig_type=std_logic lab=xu}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {as the precharge} 40 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNRU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 sig_type=std_logic lab=xu}
C {lab_pin.sym} 20 -70 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {clears the precharge on reset} 40 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPXU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l14 sig_type=std_logic lab=upb}
C {lab_pin.sym} 180 -300 0 0 {name=l15 sig_type=std_logic lab=xu}
C {lab_pin.sym} 220 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {raises upb inside the reset pulse} 240 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNAU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l17 sig_type=std_logic lab=upb}
C {lab_pin.sym} 220 -170 0 0 {name=l18 sig_type=std_logic lab=su}
C {lab_pin.sym} 180 -200 0 0 {name=l19 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {stack of two for a fast set} 240 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MNXU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l21 sig_type=std_logic lab=su}
C {lab_pin.sym} 220 -70 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -100 0 0 {name=l23 sig_type=std_logic lab=xu}
C {lab_pin.sym} 220 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPOU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l26 sig_type=std_logic lab=up}
C {lab_pin.sym} 380 -300 0 0 {name=l27 sig_type=std_logic lab=upb}
C {lab_pin.sym} 420 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {drives the sro ctl input and 15 fF of wire} 440 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNOU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l29 sig_type=std_logic lab=up}
C {lab_pin.sym} 420 -70 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=l31 sig_type=std_logic lab=upb}
C {lab_pin.sym} 420 -100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {half the pmos for even edges} 440 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPAD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 780 -300 0 0 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPRD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l37 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 -170 0 0 {name=l38 sig_type=std_logic lab=xd}
C {lab_pin.sym} 780 -200 0 0 {name=l39 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 -200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNRD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l41 sig_type=std_logic lab=xd}
C {lab_pin.sym} 820 -70 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -100 0 0 {name=l43 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPXD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l46 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 980 -300 0 0 {name=l47 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1020 -300 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MNAD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l49 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1020 -170 0 0 {name=l50 sig_type=std_logic lab=sd}
C {lab_pin.sym} 980 -200 0 0 {name=l51 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 -200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNXD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l53 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1020 -70 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -100 0 0 {name=l55 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1020 -100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPOD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l58 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1180 -300 0 0 {name=l59 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1220 -300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MNOD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l61 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 -70 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -100 0 0 {name=l63 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1220 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -270 0 0 {name=l66 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1780 -300 0 0 {name=l67 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 -300 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {en low holds the reset statically} 1840 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MPU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -270 0 0 {name=l70 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1980 -300 0 0 {name=l71 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2020 -300 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {minimum, the reset pulse is three gate delays} 2040 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l73 sig_type=std_logic lab=rp}
C {lab_pin.sym} 2020 -170 0 0 {name=l74 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1980 -200 0 0 {name=l75 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2020 -200 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MNU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l77 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 -70 0 0 {name=l78 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1780 -100 0 0 {name=l79 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1820 -100 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l81 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2020 -70 0 0 {name=l82 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1980 -100 0 0 {name=l83 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2020 -100 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l85 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1820 30 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l87 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 0 0 0 {name=l88 sig_type=std_logic lab=vss}
T {up side, clocked by the P ring} 0 -400 0 0 0.2 0.2 {}
T {dn side, clocked by the N ring} 800 -400 0 0 0.2 0.2 {}
T {reset on overlap or en low} 1800 -400 0 0 0.2 0.2 {}
T {xu, xd, upb and dnb hold their charge while a or b is steady, for at most a half ring period.
en low holds every node statically.} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l89 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2200 30 0 0 {name=l90 sig_type=std_logic lab=vss}
T {estimated wire load} 2240 -10 0 0 0.15 0.15 {}
