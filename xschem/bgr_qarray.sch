v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------
bgr_qarray.sch  bipolar core with its leak units
-------------------------------------------------------------} -420 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -130 0 1 {name=p1 lab=VA}
C {lab_pin.sym} -20 -100 0 0 {name=p2 lab=VA}
C {lab_pin.sym} 20 -70 0 1 {name=p3 lab=Q1_EMITTER}
C {lab_pin.sym} 20 -100 0 1 {name=p4 lab=VSS}
T {16 separate units: the kit draws each
instance's area with sigma 10 %, so the
count, not Nx, sets VBE matching.
Emitters on a port of their own, joined to
VSS one level up, so that no tie current
shares their metal} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q2[127:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 70 0 1 {name=p5 lab=VB}
C {lab_pin.sym} -20 100 0 0 {name=p6 lab=VB}
C {lab_pin.sym} 20 130 0 1 {name=p7 lab=VPTAT}
C {lab_pin.sym} 20 100 0 1 {name=p8 lab=VSS}
T {128 units, ratio 1:8 to Q1. Self-heating
off in both arrays: below 0.1 K at these
currents, and its node stalls ramps} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QL[111:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 270 0 1 {name=p9 lab=VA}
C {lab_pin.sym} -20 300 0 0 {name=p10 lab=VA}
C {lab_pin.sym} 20 330 0 1 {name=p11 lab=QLE[111:0]}
C {lab_pin.sym} 20 300 0 1 {name=p12 lab=VSS}
T {112 leak units, base and collector on VA:
VA then carries the collector-substrate
junctions of 128 units, as VB does, in
leakage at 125 C and in capacitance.
Emitters left open: with base and emitter
on one node Newton iteration fails in the
ac benches' operating point} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=QV[127:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 470 0 1 {name=p13 lab=VREF}
C {lab_pin.sym} -20 500 0 0 {name=p14 lab=VREF}
C {lab_pin.sym} 20 530 0 1 {name=p15 lab=QVE[127:0]}
C {lab_pin.sym} 20 500 0 1 {name=p16 lab=VSS}
T {128 leak units on VREF: each diode branch
carries the substrate leakage of 128 units,
and the mirror copies it into R3; these
take the same current back out of VREF} 60 490 0 0 0.2 0.2 {}
C {iopin.sym} -400 -340 0 0 {name=p30 lab=VA}
C {iopin.sym} -400 -320 0 0 {name=p31 lab=VB}
C {iopin.sym} -400 -300 0 0 {name=p32 lab=VPTAT}
C {iopin.sym} -400 -280 0 0 {name=p33 lab=VREF}
C {iopin.sym} -400 -260 0 0 {name=p35 lab=Q1_EMITTER}
C {iopin.sym} -400 -240 0 0 {name=p34 lab=VSS}
