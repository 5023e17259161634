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
C {sg13g2_dfrbpq_1.sym} 0 0 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} -90 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l19 sig_type=std_logic lab=rst}
C {lab_pin.sym} 90 -20 0 0 {name=l20 sig_type=std_logic lab=up}
T {clocked by the P ring} 100 -60 0 0 0.2 0.2 {}
C {sg13g2_dfrbpq_1.sym} 0 200 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 180 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} -90 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 220 0 0 {name=l23 sig_type=std_logic lab=rst}
C {lab_pin.sym} 90 180 0 0 {name=l24 sig_type=std_logic lab=dn}
T {clocked by the N ring} 100 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 100 0 0 {name=xboth VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 80 0 0 {name=l25 sig_type=std_logic lab=up}
C {lab_pin.sym} 240 120 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 360 100 0 0 {name=l27 sig_type=std_logic lab=both_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 500 100 0 0 {name=xrst VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 80 0 0 {name=l28 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 440 120 0 0 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 560 100 0 0 {name=l30 sig_type=std_logic lab=rst}
T {reset on overlap or en low} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l31 sig_type=std_logic lab=rst}
C {lab_pin.sym} 700 30 0 0 {name=l32 sig_type=std_logic lab=vss}
T {estimated wire load} 720 0 0 0 0.2 0.2 {}
