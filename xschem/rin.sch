v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=74.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=outp}
T {9.7k sets full scale with Idac, rppd tracks the bias resistor} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=2e-6 l=74.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l8 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l9 sig_type=std_logic lab=outn}
T {same as R1 for matching} 20 190 0 0 0.2 0.2 {}
