v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------
bgr_erramp.sch  two-stage Miller error amplifier
-------------------------------------------------------------} -420 -420 0 0 0.3 0.3 {}
T {first stage} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=M5 l=4u w=8u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 120 -280 0 1 {name=p1 lab=VDD}
C {lab_pin.sym} 80 -250 0 0 {name=p2 lab=VBP}
C {lab_pin.sym} 120 -220 0 1 {name=p3 lab=TAIL}
C {lab_pin.sym} 120 -250 0 1 {name=p4 lab=VDD}
T {4 x the bias diode: 5.4 uA tail,
twice the first cut's, for the pair's gm} 160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M1 l=4u w=160u ng=16 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -180 0 1 {name=p5 lab=TAIL}
C {lab_pin.sym} -20 -150 0 0 {name=p6 lab=INN}
C {lab_pin.sym} 20 -120 0 1 {name=p7 lab=D1}
C {lab_pin.sym} 20 -150 0 1 {name=p8 lab=VDD}
T {W 160u (16 fingers) L 4u: weak inversion,
so the pair's gm shrinks the load's share
of the offset, which reaches Vref times
R3/R1 = 4.5} -240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=M2 l=4u w=160u ng=16 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 220 -180 0 1 {name=p9 lab=TAIL}
C {lab_pin.sym} 180 -150 0 0 {name=p10 lab=INP}
C {lab_pin.sym} 220 -120 0 1 {name=p11 lab=O1}
C {lab_pin.sym} 220 -150 0 1 {name=p12 lab=VDD}
T {same as M1} 260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=M3 l=12u w=3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -50 0 1 {name=p13 lab=D1}
C {lab_pin.sym} -20 -20 0 0 {name=p14 lab=D1}
C {lab_pin.sym} 20 10 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 20 -20 0 1 {name=p16 lab=VSS}
T {W 3u L 12u: twice the first cut's W/L at
twice its current keeps its gate voltage and
the pair's headroom; 36 um2 against offset,
its mirror pole well above the crossover} -240 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -20 0 0 {name=M4 l=12u w=3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 220 -50 0 1 {name=p17 lab=O1}
C {lab_pin.sym} 180 -20 0 0 {name=p18 lab=D1}
C {lab_pin.sym} 220 10 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 220 -20 0 1 {name=p20 lab=VSS}
T {same as M3} 260 -30 0 0 0.2 0.2 {}
T {second stage} 480 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M7 l=4u w=8u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 520 -230 0 1 {name=p21 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=p22 lab=VBP}
C {lab_pin.sym} 520 -170 0 1 {name=p23 lab=OUT}
C {lab_pin.sym} 520 -200 0 1 {name=p24 lab=VDD}
T {4 x the bias diode: 5.4 uA} 560 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -20 0 0 {name=M6 l=12u w=6u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 520 -50 0 1 {name=p25 lab=OUT}
C {lab_pin.sym} 480 -20 0 0 {name=p26 lab=O1}
C {lab_pin.sym} 520 10 0 1 {name=p27 lab=VSS}
C {lab_pin.sym} 520 -20 0 1 {name=p28 lab=VSS}
T {W 6u L 12u: twice the load's W/L at
twice a load's current, the same density,
so no systematic offset} 560 -40 0 0 0.2 0.2 {}
T {Miller compensation} 780 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CC model=cap_cmim w=35e-6 l=35e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 800 -230 0 0 {name=p29 lab=OUT}
C {lab_pin.sym} 800 -170 0 0 {name=p30 lab=CZ}
T {35u x 35u, about 1.8 pF: sized with
RZ for at least 62 degrees of error-loop
margin at every corner} 840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -60 0 0 {name=RZ w=0.5e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 800 -90 0 0 {name=p31 lab=CZ}
C {lab_pin.sym} 800 -30 0 0 {name=p32 lab=O1}
T {0.5u x 116u, about 60 kOhm, above
1/gm of M6: moves the Miller zero
into the left half plane} 840 -70 0 0 0.2 0.2 {}
T {supply feed-forward} 780 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 140 0 0 {name=CFF model=cap_cmim w=27e-6 l=27e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 800 110 0 0 {name=p33 lab=VDD}
C {lab_pin.sym} 800 170 0 0 {name=p34 lab=D1}
T {27u x 27u, about 0.6 of CC: supply current
into D1 is mirrored out of O1 and, through the
Miller capacitor, moves G with VDD, so the mirror's
source-gate voltage stays still above the loop's
bandwidth. Sized at the null of the tt PSRR} 840 110 0 0 0.2 0.2 {}
C {iopin.sym} -400 -380 0 0 {name=p40 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p41 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p42 lab=INP}
C {ipin.sym} -400 -320 0 0 {name=p43 lab=INN}
C {opin.sym} -400 -300 0 0 {name=p44 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p45 lab=VBP}
