v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"
template="name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ "
extra="VDD VSS prefix"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 70 -20 90 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=CLK dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=D dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=RESET_B dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=Q dir=out}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 50 -55 0 0 0.2 0.2 {}
T {CLK} -65 -24 0 0 0.2 0.2 {}
T {D} -65 -4 0 0 0.2 0.2 {}
T {RESET_B} -65 16 0 0 0.2 0.2 {}
T {Q} 65 -24 0 1 0.2 0.2 {}
