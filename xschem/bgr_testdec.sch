v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bgr_testdec.sch - test-mode decoder with weak pull-downs
------------------------------------------------------------} -1200 -680 0 0 0.4 0.4 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -1200 -280 0 0 {name=p4 lab=SEL1}
C {ipin.sym} -1200 -240 0 0 {name=p5 lab=SEL0}
C {opin.sym} -1200 -200 0 0 {name=p6 lab=S_VBE}
C {opin.sym} -1200 -160 0 0 {name=p7 lab=S_PTAT}
C {opin.sym} -1200 -120 0 0 {name=p8 lab=S_VREF}
C {opin.sym} -1200 -80 0 0 {name=p9 lab=S_GND}
C {opin.sym} -1200 -40 0 0 {name=p10 lab=BUF_EN}
C {opin.sym} -1200 0 0 0 {name=p11 lab=BUF_ENB}
T {---- input pull-downs --------------} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=MPDEN_1 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -410 0 1 {name=l12 lab=EN}
C {lab_pin.sym} -20 -380 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 20 -350 0 1 {name=l14 lab=EN_PULL1}
C {lab_pin.sym} 20 -380 0 1 {name=l15 lab=VSS}
T {0.3u/150u x4: 140-300 nA at 3.63 V} -60 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=MPDEN_2 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -210 0 1 {name=l16 lab=EN_PULL1}
C {lab_pin.sym} -20 -180 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l18 lab=EN_PULL2}
C {lab_pin.sym} 20 -180 0 1 {name=l19 lab=VSS}
T {0.3u/150u: one of four in series} -60 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=MPDEN_3 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -10 0 1 {name=l20 lab=EN_PULL2}
C {lab_pin.sym} -20 20 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l22 lab=EN_PULL3}
C {lab_pin.sym} 20 20 0 1 {name=l23 lab=VSS}
T {0.3u/150u: one of four in series} -60 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MPDEN_4 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=EN_PULL3}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=VSS}
T {0.3u/150u: one of four in series} -60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -380 0 0 {name=MPDSEL1_1 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 -410 0 1 {name=l28 lab=SEL1}
C {lab_pin.sym} 280 -380 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 320 -350 0 1 {name=l30 lab=SEL1_PULL1}
C {lab_pin.sym} 320 -380 0 1 {name=l31 lab=VSS}
T {0.3u/150u x4: 140-300 nA at 3.63 V} 240 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -180 0 0 {name=MPDSEL1_2 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 -210 0 1 {name=l32 lab=SEL1_PULL1}
C {lab_pin.sym} 280 -180 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 320 -150 0 1 {name=l34 lab=SEL1_PULL2}
C {lab_pin.sym} 320 -180 0 1 {name=l35 lab=VSS}
T {0.3u/150u: one of four in series} 240 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 20 0 0 {name=MPDSEL1_3 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 -10 0 1 {name=l36 lab=SEL1_PULL2}
C {lab_pin.sym} 280 20 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 320 50 0 1 {name=l38 lab=SEL1_PULL3}
C {lab_pin.sym} 320 20 0 1 {name=l39 lab=VSS}
T {0.3u/150u: one of four in series} 240 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=MPDSEL1_4 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 190 0 1 {name=l40 lab=SEL1_PULL3}
C {lab_pin.sym} 280 220 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 320 250 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l43 lab=VSS}
T {0.3u/150u: one of four in series} 240 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -380 0 0 {name=MPDSEL0_1 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 -410 0 1 {name=l44 lab=SEL0}
C {lab_pin.sym} 580 -380 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 620 -350 0 1 {name=l46 lab=SEL0_PULL1}
C {lab_pin.sym} 620 -380 0 1 {name=l47 lab=VSS}
T {0.3u/150u x4: 140-300 nA at 3.63 V} 540 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -180 0 0 {name=MPDSEL0_2 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 -210 0 1 {name=l48 lab=SEL0_PULL1}
C {lab_pin.sym} 580 -180 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 620 -150 0 1 {name=l50 lab=SEL0_PULL2}
C {lab_pin.sym} 620 -180 0 1 {name=l51 lab=VSS}
T {0.3u/150u: one of four in series} 540 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 20 0 0 {name=MPDSEL0_3 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 -10 0 1 {name=l52 lab=SEL0_PULL2}
C {lab_pin.sym} 580 20 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 620 50 0 1 {name=l54 lab=SEL0_PULL3}
C {lab_pin.sym} 620 20 0 1 {name=l55 lab=VSS}
T {0.3u/150u: one of four in series} 540 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 220 0 0 {name=MPDSEL0_4 l=150u w=0.3u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 190 0 1 {name=l56 lab=SEL0_PULL3}
C {lab_pin.sym} 580 220 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 620 250 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l59 lab=VSS}
T {0.3u/150u: one of four in series} 540 265 0 0 0.2 0.2 {}
T {---- input inverters ---------------} 1000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -380 0 0 {name=MPBUF_ENB l=0.45u w=1u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1020 -350 0 1 {name=l60 lab=BUF_ENB}
C {lab_pin.sym} 980 -380 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 1020 -410 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1020 -380 0 1 {name=l63 lab=VDD}
T {1u/0.45u: input threshold near 1.5 V} 940 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -260 0 0 {name=MNBUF_ENB l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1020 -290 0 1 {name=l64 lab=BUF_ENB}
C {lab_pin.sym} 980 -260 0 0 {name=l65 lab=EN}
C {lab_pin.sym} 1020 -230 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1020 -260 0 1 {name=l67 lab=VSS}
T {0.5u/0.45u: minimum, load is a few gates} 940 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -80 0 0 {name=MPSEL1B l=0.45u w=1u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1020 -50 0 1 {name=l68 lab=SEL1B}
C {lab_pin.sym} 980 -80 0 0 {name=l69 lab=SEL1}
C {lab_pin.sym} 1020 -110 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1020 -80 0 1 {name=l71 lab=VDD}
T {1u/0.45u: input threshold near 1.5 V} 940 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MNSEL1B l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1020 10 0 1 {name=l72 lab=SEL1B}
C {lab_pin.sym} 980 40 0 0 {name=l73 lab=SEL1}
C {lab_pin.sym} 1020 70 0 1 {name=l74 lab=SEL1_LOW}
C {lab_pin.sym} 1020 40 0 1 {name=l75 lab=VSS}
T {0.5u/0.45u: minimum, load is a few gates} 940 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 220 0 0 {name=MPSEL0B l=0.45u w=1u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1020 250 0 1 {name=l76 lab=SEL0B}
C {lab_pin.sym} 980 220 0 0 {name=l77 lab=SEL0}
C {lab_pin.sym} 1020 190 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1020 220 0 1 {name=l79 lab=VDD}
T {1u/0.45u: input threshold near 1.5 V} 940 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 340 0 0 {name=MNSEL0B l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1020 310 0 1 {name=l80 lab=SEL0B}
C {lab_pin.sym} 980 340 0 0 {name=l81 lab=SEL0}
C {lab_pin.sym} 1020 370 0 1 {name=l82 lab=SEL0_LOW}
C {lab_pin.sym} 1020 340 0 1 {name=l83 lab=VSS}
T {0.5u/0.45u: minimum, load is a few gates} 940 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 520 0 0 {name=MPBUF_EN l=0.45u w=1u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1020 550 0 1 {name=l84 lab=BUF_EN}
C {lab_pin.sym} 980 520 0 0 {name=l85 lab=BUF_ENB}
C {lab_pin.sym} 1020 490 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1020 520 0 1 {name=l87 lab=VDD}
T {1u/0.45u: input threshold near 1.5 V} 940 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 640 0 0 {name=MNBUF_EN l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1020 610 0 1 {name=l88 lab=BUF_EN}
C {lab_pin.sym} 980 640 0 0 {name=l89 lab=BUF_ENB}
C {lab_pin.sym} 1020 670 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1020 640 0 1 {name=l91 lab=VSS}
T {0.5u/0.45u: minimum, load is a few gates} 940 685 0 0 0.2 0.2 {}
T {---- NOR3 to S_VBE -----------------} 1400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -380 0 0 {name=MPVBE1 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1420 -350 0 1 {name=l92 lab=VBE_UP1}
C {lab_pin.sym} 1380 -380 0 0 {name=l93 lab=BUF_ENB}
C {lab_pin.sym} 1420 -410 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1420 -380 0 1 {name=l95 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 1340 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -220 0 0 {name=MPVBE2 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1420 -190 0 1 {name=l96 lab=VBE_UP2}
C {lab_pin.sym} 1380 -220 0 0 {name=l97 lab=SEL1}
C {lab_pin.sym} 1420 -250 0 1 {name=l98 lab=VBE_UP1}
C {lab_pin.sym} 1420 -220 0 1 {name=l99 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 1340 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 0 {name=MPVBE3 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1420 -30 0 1 {name=l100 lab=S_VBE}
C {lab_pin.sym} 1380 -60 0 0 {name=l101 lab=SEL0}
C {lab_pin.sym} 1420 -90 0 1 {name=l102 lab=VBE_UP2}
C {lab_pin.sym} 1420 -60 0 1 {name=l103 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 1340 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 140 0 0 {name=MNVBE1 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1420 110 0 1 {name=l104 lab=S_VBE}
C {lab_pin.sym} 1380 140 0 0 {name=l105 lab=BUF_ENB}
C {lab_pin.sym} 1420 170 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1420 140 0 1 {name=l107 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 1340 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MNVBE2 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1420 270 0 1 {name=l108 lab=S_VBE}
C {lab_pin.sym} 1380 300 0 0 {name=l109 lab=SEL1}
C {lab_pin.sym} 1420 330 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l111 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 1340 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 460 0 0 {name=MNVBE3 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1420 430 0 1 {name=l112 lab=S_VBE}
C {lab_pin.sym} 1380 460 0 0 {name=l113 lab=SEL0}
C {lab_pin.sym} 1420 490 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1420 460 0 1 {name=l115 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 1340 505 0 0 0.2 0.2 {}
T {---- NOR3 to S_PTAT ----------------} 1800 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -380 0 0 {name=MPPTAT1 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1820 -350 0 1 {name=l116 lab=PTAT_UP1}
C {lab_pin.sym} 1780 -380 0 0 {name=l117 lab=BUF_ENB}
C {lab_pin.sym} 1820 -410 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1820 -380 0 1 {name=l119 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 1740 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -220 0 0 {name=MPPTAT2 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1820 -190 0 1 {name=l120 lab=PTAT_UP2}
C {lab_pin.sym} 1780 -220 0 0 {name=l121 lab=SEL1}
C {lab_pin.sym} 1820 -250 0 1 {name=l122 lab=PTAT_UP1}
C {lab_pin.sym} 1820 -220 0 1 {name=l123 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 1740 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -60 0 0 {name=MPPTAT3 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1820 -30 0 1 {name=l124 lab=S_PTAT}
C {lab_pin.sym} 1780 -60 0 0 {name=l125 lab=SEL0B}
C {lab_pin.sym} 1820 -90 0 1 {name=l126 lab=PTAT_UP2}
C {lab_pin.sym} 1820 -60 0 1 {name=l127 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 1740 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 140 0 0 {name=MNPTAT1 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1820 110 0 1 {name=l128 lab=S_PTAT}
C {lab_pin.sym} 1780 140 0 0 {name=l129 lab=BUF_ENB}
C {lab_pin.sym} 1820 170 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1820 140 0 1 {name=l131 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 1740 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MNPTAT2 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1820 270 0 1 {name=l132 lab=S_PTAT}
C {lab_pin.sym} 1780 300 0 0 {name=l133 lab=SEL1}
C {lab_pin.sym} 1820 330 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l135 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 1740 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 460 0 0 {name=MNPTAT3 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1820 430 0 1 {name=l136 lab=S_PTAT}
C {lab_pin.sym} 1780 460 0 0 {name=l137 lab=SEL0B}
C {lab_pin.sym} 1820 490 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1820 460 0 1 {name=l139 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 1740 505 0 0 0.2 0.2 {}
T {---- NOR3 to S_VREF ----------------} 2200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -380 0 0 {name=MPVREF1 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2220 -350 0 1 {name=l140 lab=VREF_UP1}
C {lab_pin.sym} 2180 -380 0 0 {name=l141 lab=BUF_ENB}
C {lab_pin.sym} 2220 -410 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 2220 -380 0 1 {name=l143 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 2140 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -220 0 0 {name=MPVREF2 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2220 -190 0 1 {name=l144 lab=VREF_UP2}
C {lab_pin.sym} 2180 -220 0 0 {name=l145 lab=SEL1B}
C {lab_pin.sym} 2220 -250 0 1 {name=l146 lab=VREF_UP1}
C {lab_pin.sym} 2220 -220 0 1 {name=l147 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 2140 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -60 0 0 {name=MPVREF3 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2220 -30 0 1 {name=l148 lab=S_VREF}
C {lab_pin.sym} 2180 -60 0 0 {name=l149 lab=SEL0}
C {lab_pin.sym} 2220 -90 0 1 {name=l150 lab=VREF_UP2}
C {lab_pin.sym} 2220 -60 0 1 {name=l151 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 2140 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 140 0 0 {name=MNVREF1 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2220 110 0 1 {name=l152 lab=S_VREF}
C {lab_pin.sym} 2180 140 0 0 {name=l153 lab=BUF_ENB}
C {lab_pin.sym} 2220 170 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2220 140 0 1 {name=l155 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 2140 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MNVREF2 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2220 270 0 1 {name=l156 lab=S_VREF}
C {lab_pin.sym} 2180 300 0 0 {name=l157 lab=SEL1B}
C {lab_pin.sym} 2220 330 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 2220 300 0 1 {name=l159 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 2140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 460 0 0 {name=MNVREF3 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2220 430 0 1 {name=l160 lab=S_VREF}
C {lab_pin.sym} 2180 460 0 0 {name=l161 lab=SEL0}
C {lab_pin.sym} 2220 490 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 2220 460 0 1 {name=l163 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 2140 505 0 0 0.2 0.2 {}
T {---- NOR3 to S_GND -----------------} 2600 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -380 0 0 {name=MPGND1 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2620 -350 0 1 {name=l164 lab=GND_UP1}
C {lab_pin.sym} 2580 -380 0 0 {name=l165 lab=S_VBE}
C {lab_pin.sym} 2620 -410 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 2620 -380 0 1 {name=l167 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 2540 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -220 0 0 {name=MPGND2 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2620 -190 0 1 {name=l168 lab=GND_UP2}
C {lab_pin.sym} 2580 -220 0 0 {name=l169 lab=S_PTAT}
C {lab_pin.sym} 2620 -250 0 1 {name=l170 lab=GND_UP1}
C {lab_pin.sym} 2620 -220 0 1 {name=l171 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 2540 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -60 0 0 {name=MPGND3 l=0.45u w=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2620 -30 0 1 {name=l172 lab=S_GND}
C {lab_pin.sym} 2580 -60 0 0 {name=l173 lab=S_VREF}
C {lab_pin.sym} 2620 -90 0 1 {name=l174 lab=GND_UP2}
C {lab_pin.sym} 2620 -60 0 1 {name=l175 lab=VDD}
T {1.5u/0.45u: three in series, edges not critical} 2540 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 140 0 0 {name=MNGND1 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2620 110 0 1 {name=l176 lab=S_GND}
C {lab_pin.sym} 2580 140 0 0 {name=l177 lab=S_VBE}
C {lab_pin.sym} 2620 170 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 2620 140 0 1 {name=l179 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 2540 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 300 0 0 {name=MNGND2 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2620 270 0 1 {name=l180 lab=S_GND}
C {lab_pin.sym} 2580 300 0 0 {name=l181 lab=S_PTAT}
C {lab_pin.sym} 2620 330 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 2620 300 0 1 {name=l183 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 2540 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 460 0 0 {name=MNGND3 l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 2620 430 0 1 {name=l184 lab=S_GND}
C {lab_pin.sym} 2580 460 0 0 {name=l185 lab=S_VREF}
C {lab_pin.sym} 2620 490 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2620 460 0 1 {name=l187 lab=VSS}
T {0.5u/0.45u: minimum, drives 20 fF} 2540 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -80 0 0 {name=MPSEL1E l=0.45u w=1u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1180 -50 0 1 {name=lSEL1e1 lab=SEL1B}
C {lab_pin.sym} 1140 -80 0 0 {name=lSEL1e2 lab=EN}
C {lab_pin.sym} 1180 -110 0 1 {name=lSEL1e3 lab=VDD}
C {lab_pin.sym} 1180 -80 0 1 {name=lSEL1e4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 40 0 0 {name=MNSEL1E l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1180 10 0 1 {name=lSEL1e5 lab=SEL1_LOW}
C {lab_pin.sym} 1140 40 0 0 {name=lSEL1e6 lab=EN}
C {lab_pin.sym} 1180 70 0 1 {name=lSEL1e7 lab=VSS}
C {lab_pin.sym} 1180 40 0 1 {name=lSEL1e8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 220 0 0 {name=MPSEL0E l=0.45u w=1u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1180 250 0 1 {name=lSEL0e1 lab=SEL0B}
C {lab_pin.sym} 1140 220 0 0 {name=lSEL0e2 lab=EN}
C {lab_pin.sym} 1180 190 0 1 {name=lSEL0e3 lab=VDD}
C {lab_pin.sym} 1180 220 0 1 {name=lSEL0e4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 340 0 0 {name=MNSEL0E l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1180 310 0 1 {name=lSEL0e5 lab=SEL0_LOW}
C {lab_pin.sym} 1140 340 0 0 {name=lSEL0e6 lab=EN}
C {lab_pin.sym} 1180 370 0 1 {name=lSEL0e7 lab=VSS}
C {lab_pin.sym} 1180 340 0 1 {name=lSEL0e8 lab=VSS}
T {EN gates the select inputs: with EN low
no current flows through an input held
between the rails, and the NOR3s are held
off by BUF_ENB anyway. 1u/0.45u and
0.5u/0.45u, the sizes of the inverter that
each pair gates: the series NMOS weakens its
pull-down and lifts its threshold a little,
and the pins are driven rail to rail} 1200 -10 0 0 0.2 0.2 {}
