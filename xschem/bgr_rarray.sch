v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------
bgr_rarray.sch  rppd unit strings R1, R2a, R2b, R3
-------------------------------------------------------------} -420 -420 0 0 0.3 0.3 {}
T {One unit everywhere (w 0.5u, l 10u, 5.27 kOhm) so the ratios
R2/R1 = 7.8 and R3/R1 = 4.5 hold over process and temperature.
R2/R1 is set from the kit's VBE(T) at the array's unit currents.} -420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1[4:0] w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=VPTAT,N1[3:0]}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=N1[3:0],R1_FOOT}
T {5 units, 26 kOhm: PTAT current} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=R2A[38:0] w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 250 -30 0 0 {name=p3 lab=VA,N2A[37:0]}
C {lab_pin.sym} 250 30 0 0 {name=p4 lab=N2A[37:0],R2A_FOOT}
T {39 units, 205 kOhm: VBE current} 270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R2B[38:0] w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 500 -30 0 0 {name=p5 lab=VB,N2B[37:0]}
C {lab_pin.sym} 500 30 0 0 {name=p6 lab=N2B[37:0],R2B_FOOT}
T {same as R2A} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 0 0 0 {name=R3H[1:0] w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 750 -30 0 0 {name=p7 lab=VREF}
C {lab_pin.sym} 750 30 0 0 {name=p8 lab=N3H}
C {sg13g2_pr/rppd.sym} 750 150 0 0 {name=R3[21:0] w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 750 120 0 0 {name=p9 lab=N3H,N3[20:0]}
C {lab_pin.sym} 750 180 0 0 {name=p10 lab=N3[20:0],R3_FOOT}
T {a parallel pair at VREF and 22 units,
22.5 units: Vref = 0.600 V} 770 40 0 0 0.2 0.2 {}
C {iopin.sym} -400 -340 0 0 {name=p30 lab=VA}
C {iopin.sym} -400 -320 0 0 {name=p31 lab=VB}
C {iopin.sym} -400 -300 0 0 {name=p32 lab=VPTAT}
C {iopin.sym} -400 -280 0 0 {name=p33 lab=VREF}
C {iopin.sym} -400 -260 0 0 {name=p34 lab=R1_FOOT}
C {iopin.sym} -400 -240 0 0 {name=p35 lab=R2A_FOOT}
C {iopin.sym} -400 -220 0 0 {name=p36 lab=R2B_FOOT}
C {iopin.sym} -400 -200 0 0 {name=p37 lab=R3_FOOT}
C {iopin.sym} -400 -180 0 0 {name=p38 lab=VSS}
