v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Power-down} -80 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pd_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum logic, small for PD leakage} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=pd_b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {minimum logic, small for PD leakage} 260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=VP}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=pd_b}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {pulls VP and its 9 pF to VDD within about 100 ns} 580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=pd_b}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {pulls VBP to VDD} 900 50 0 0 0.15 0.15 {}
T {Replica fold into VBP} -80 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MF l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=REPL}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=REPL}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {replica diode; small, so REPL follows the replica within a few ns} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MFS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=pd_b}
C {lab_pin.sym} 340 290 0 1 {name=l23 lab=fold}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=VSS}
T {blocks the long copies from VBP in PD (leakage)} 260 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MFA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=fold}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=REPL}
C {lab_pin.sym} 660 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=VSS}
T {copy of MF; two copies give the VBP diode twice the replica} 580 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MFB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=fold}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=REPL}
C {lab_pin.sym} 980 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=VSS}
T {copy of MF} 900 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} 1260 260 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1300 230 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1300 260 0 1 {name=l36 lab=VDD}
T {one tail unit as the diode, so every unit on VBP copies it} 1220 310 0 0 0.15 0.15 {}
T {Replica pre-bias and its removal from VBP and the ready sense} -80 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPB l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l37 lab=REPL}
C {lab_pin.sym} -20 520 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 20 490 0 1 {name=l39 lab=pre_bias}
C {lab_pin.sym} 20 520 0 1 {name=l40 lab=VDD}
T {about 0.25 uA keeps REPL biased, so the kick edge cannot pull it below ground and the kick sees the replica at once} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=MPBS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 1 {name=l41 lab=pre_bias}
C {lab_pin.sym} 300 520 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 340 490 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 340 520 0 1 {name=l44 lab=VDD}
T {opens the pre-bias in PD, on its source side so the PD edge does not reach REPL} 260 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MPC1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 550 0 1 {name=l45 lab=VBP}
C {lab_pin.sym} 620 520 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 660 490 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 660 520 0 1 {name=l48 lab=VDD}
T {returns the pre-bias copied by MFA} 580 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MPC2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l49 lab=VBP}
C {lab_pin.sym} 940 520 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 980 490 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 980 520 0 1 {name=l52 lab=VDD}
T {returns the pre-bias copied by MFB} 900 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MPC3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 1 {name=l53 lab=sense_bias}
C {lab_pin.sym} 1260 520 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1300 490 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1300 520 0 1 {name=l56 lab=VDD}
T {returns the pre-bias copied by MSC} 1220 570 0 0 0.15 0.15 {}
T {VBP boost until BIAS_READY} -80 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MBS l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=fold}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=boost}
C {lab_pin.sym} 20 810 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=VSS}
T {about 10 uA at tt into the VBP diode before ready, so the OTA can slew VP} -60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 1 {name=l61 lab=boost_n1}
C {lab_pin.sym} 300 780 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 340 750 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 340 780 0 1 {name=l64 lab=VDD}
T {minimum logic, small for PD leakage} 260 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l65 lab=boost}
C {lab_pin.sym} 620 780 0 0 {name=l66 lab=ready}
C {lab_pin.sym} 660 750 0 1 {name=l67 lab=boost_n1}
C {lab_pin.sym} 660 780 0 1 {name=l68 lab=VDD}
T {minimum logic, small for PD leakage} 580 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l69 lab=boost}
C {lab_pin.sym} 940 780 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 980 810 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 980 780 0 1 {name=l72 lab=VSS}
T {minimum logic, small for PD leakage} 900 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l73 lab=boost}
C {lab_pin.sym} 1260 780 0 0 {name=l74 lab=ready}
C {lab_pin.sym} 1300 810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1300 780 0 1 {name=l76 lab=VSS}
T {minimum logic, small for PD leakage} 1220 830 0 0 0.15 0.15 {}
T {Kick reference and three replica copies} -80 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MKW1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l77 lab=kick_gate}
C {lab_pin.sym} -20 1040 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 20 1010 0 1 {name=l79 lab=kick_ref}
C {lab_pin.sym} 20 1040 0 1 {name=l80 lab=VDD}
T {weak reference unit, about 0.5 uA at tt} -60 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=MKW2 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l81 lab=kick_gate}
C {lab_pin.sym} 300 1040 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 340 1010 0 1 {name=l83 lab=kick_ref}
C {lab_pin.sym} 340 1040 0 1 {name=l84 lab=VDD}
T {weak reference unit, about 0.5 uA at tt} 260 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=MKW3 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l85 lab=kick_gate}
C {lab_pin.sym} 620 1040 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 660 1010 0 1 {name=l87 lab=kick_ref}
C {lab_pin.sym} 660 1040 0 1 {name=l88 lab=VDD}
T {weak reference unit, about 0.5 uA at tt} 580 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=MKW4 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l89 lab=kick_gate}
C {lab_pin.sym} 940 1040 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 980 1010 0 1 {name=l91 lab=kick_ref}
C {lab_pin.sym} 980 1040 0 1 {name=l92 lab=VDD}
T {weak reference unit, about 0.5 uA at tt} 900 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1040 0 0 {name=MKW5 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l93 lab=kick_gate}
C {lab_pin.sym} 1260 1040 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1300 1010 0 1 {name=l95 lab=kick_ref}
C {lab_pin.sym} 1300 1040 0 1 {name=l96 lab=VDD}
T {weak reference unit, about 0.5 uA at tt} 1220 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=MKWS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l97 lab=kick_ref}
C {lab_pin.sym} 1580 1040 0 0 {name=l98 lab=kick_en_b}
C {lab_pin.sym} 1620 1010 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1620 1040 0 1 {name=l100 lab=VDD}
T {switches the references off after release and in PD} 1540 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1040 0 0 {name=MKC1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 1 {name=l101 lab=kick_gate}
C {lab_pin.sym} 1900 1040 0 0 {name=l102 lab=REPL}
C {lab_pin.sym} 1940 1070 0 1 {name=l103 lab=kick_src}
C {lab_pin.sym} 1940 1040 0 1 {name=l104 lab=VSS}
T {unit copy of MF, identical so the ratio holds in weak inversion} 1860 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1040 0 0 {name=MKC2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 1 {name=l105 lab=kick_gate}
C {lab_pin.sym} 2220 1040 0 0 {name=l106 lab=REPL}
C {lab_pin.sym} 2260 1070 0 1 {name=l107 lab=kick_src}
C {lab_pin.sym} 2260 1040 0 1 {name=l108 lab=VSS}
T {unit copy of MF, identical so the ratio holds in weak inversion} 2180 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1040 0 0 {name=MKC3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1010 0 1 {name=l109 lab=kick_gate}
C {lab_pin.sym} 2540 1040 0 0 {name=l110 lab=REPL}
C {lab_pin.sym} 2580 1070 0 1 {name=l111 lab=kick_src}
C {lab_pin.sym} 2580 1040 0 1 {name=l112 lab=VSS}
T {unit copy of MF, identical so the ratio holds in weak inversion} 2500 1090 0 0 0.15 0.15 {}
T {Kick mirror: 32 times the reference surplus, limited by RK} -80 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MKD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l117 lab=kick_gate}
C {lab_pin.sym} -20 1300 0 0 {name=l118 lab=kick_gate}
C {lab_pin.sym} 20 1330 0 1 {name=l119 lab=kick_mid}
C {lab_pin.sym} 20 1300 0 1 {name=l120 lab=VSS}
T {stacked diodes hold kick_gate near 0.5 V, so the copies stay saturated} -60 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MKE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l121 lab=kick_mid}
C {lab_pin.sym} 300 1300 0 0 {name=l122 lab=kick_mid}
C {lab_pin.sym} 340 1330 0 1 {name=l123 lab=kick_src}
C {lab_pin.sym} 340 1300 0 1 {name=l124 lab=VSS}
T {lower diode} 260 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=MKSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l125 lab=kick_src}
C {lab_pin.sym} 620 1300 0 0 {name=l126 lab=pd_b}
C {lab_pin.sym} 660 1330 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 660 1300 0 1 {name=l128 lab=VSS}
T {opens the copies and diodes in PD (leakage)} 580 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=MKPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l129 lab=kick_gate}
C {lab_pin.sym} 940 1300 0 0 {name=l130 lab=PD}
C {lab_pin.sym} 980 1330 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 980 1300 0 1 {name=l132 lab=VSS}
T {holds kick_gate low in PD} 900 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 1300 0 0 {name=RK w=0.5e-6 l=78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1270 0 1 {name=l133 lab=VP}
C {lab_pin.sym} 1280 1330 0 1 {name=l134 lab=kick_res}
T {40 kohm: kick of 21 to 36 uA with VP at VDD, falling as VP falls, so the last part of the swing is slower} 1220 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MKS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l135 lab=kick_res}
C {lab_pin.sym} 1580 1300 0 0 {name=l136 lab=kick_en}
C {lab_pin.sym} 1620 1330 0 1 {name=l137 lab=kick_x}
C {lab_pin.sym} 1620 1300 0 1 {name=l138 lab=VSS}
T {kick switch, short for low leakage onto VP} 1540 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1300 0 0 {name=MKK l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1270 0 1 {name=l139 lab=kick_x}
C {lab_pin.sym} 1900 1300 0 0 {name=l140 lab=kick_gate}
C {lab_pin.sym} 1940 1330 0 1 {name=l141 lab=kick_y}
C {lab_pin.sym} 1940 1300 0 1 {name=l142 lab=VSS}
T {32 times MKD} 1860 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1300 0 0 {name=MKL l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1270 0 1 {name=l143 lab=kick_y}
C {lab_pin.sym} 2220 1300 0 0 {name=l144 lab=kick_mid}
C {lab_pin.sym} 2260 1330 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 2260 1300 0 1 {name=l146 lab=VSS}
T {32 times MKE} 2180 1350 0 0 0.15 0.15 {}
T {Kick enable: not PD and not released} -80 1430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MEP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l147 lab=kick_en_n1}
C {lab_pin.sym} -20 1560 0 0 {name=l148 lab=PD}
C {lab_pin.sym} 20 1530 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=l150 lab=VDD}
T {minimum logic, small for PD leakage} -60 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1560 0 0 {name=MEP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1590 0 1 {name=l151 lab=kick_en}
C {lab_pin.sym} 300 1560 0 0 {name=l152 lab=released}
C {lab_pin.sym} 340 1530 0 1 {name=l153 lab=kick_en_n1}
C {lab_pin.sym} 340 1560 0 1 {name=l154 lab=VDD}
T {minimum logic, small for PD leakage} 260 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=MEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l155 lab=kick_en}
C {lab_pin.sym} 620 1560 0 0 {name=l156 lab=PD}
C {lab_pin.sym} 660 1590 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 660 1560 0 1 {name=l158 lab=VSS}
T {minimum logic, small for PD leakage} 580 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1560 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l159 lab=kick_en}
C {lab_pin.sym} 940 1560 0 0 {name=l160 lab=released}
C {lab_pin.sym} 980 1590 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 980 1560 0 1 {name=l162 lab=VSS}
T {minimum logic, small for PD leakage} 900 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1560 0 0 {name=MEIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 1 {name=l163 lab=kick_en_b}
C {lab_pin.sym} 1260 1560 0 0 {name=l164 lab=kick_en}
C {lab_pin.sym} 1300 1530 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1300 1560 0 1 {name=l166 lab=VDD}
T {minimum logic, small for PD leakage} 1220 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MEIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l167 lab=kick_en_b}
C {lab_pin.sym} 1580 1560 0 0 {name=l168 lab=kick_en}
C {lab_pin.sym} 1620 1590 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1620 1560 0 1 {name=l170 lab=VSS}
T {minimum logic, small for PD leakage} 1540 1610 0 0 0.15 0.15 {}
T {Kick release at 10 to 22 % of the replica current; once released it returns only near zero current} -80 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MRC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l171 lab=release_sw}
C {lab_pin.sym} -20 1820 0 0 {name=l172 lab=REPL}
C {lab_pin.sym} 20 1850 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 20 1820 0 1 {name=l174 lab=VSS}
T {unit copy of MF, identical so the ratio holds in weak inversion} -60 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=MRCS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l175 lab=release_det}
C {lab_pin.sym} 300 1820 0 0 {name=l176 lab=pd_b}
C {lab_pin.sym} 340 1850 0 1 {name=l177 lab=release_sw}
C {lab_pin.sym} 340 1820 0 1 {name=l178 lab=VSS}
T {opens the copy in PD} 260 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1820 0 0 {name=MRW1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1850 0 1 {name=l179 lab=release_det}
C {lab_pin.sym} 620 1820 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 660 1790 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 660 1820 0 1 {name=l182 lab=VDD}
T {weak reference unit, about 0.5 uA at tt} 580 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1820 0 0 {name=MRW2 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1850 0 1 {name=l183 lab=release_det}
C {lab_pin.sym} 940 1820 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 980 1790 0 1 {name=l185 lab=release_ref}
C {lab_pin.sym} 980 1820 0 1 {name=l186 lab=VDD}
T {half unit, removed after release for the hysteresis} 900 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1820 0 0 {name=MRWS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1850 0 1 {name=l187 lab=release_ref}
C {lab_pin.sym} 1260 1820 0 0 {name=l188 lab=released}
C {lab_pin.sym} 1300 1790 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1300 1820 0 1 {name=l190 lab=VDD}
T {hysteresis switch} 1220 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=MRIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1850 0 1 {name=l191 lab=released}
C {lab_pin.sym} 1580 1820 0 0 {name=l192 lab=release_det}
C {lab_pin.sym} 1620 1790 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1620 1820 0 1 {name=l194 lab=VDD}
T {minimum logic, small for PD leakage} 1540 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1820 0 0 {name=MRIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1790 0 1 {name=l195 lab=released}
C {lab_pin.sym} 1900 1820 0 0 {name=l196 lab=release_det}
C {lab_pin.sym} 1940 1850 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1940 1820 0 1 {name=l198 lab=VSS}
T {minimum logic, small for PD leakage} 1860 1870 0 0 0.15 0.15 {}
T {Ready sense from the replica, independent of the VBP boost} -80 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MSC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l199 lab=sense_sw}
C {lab_pin.sym} -20 2080 0 0 {name=l200 lab=REPL}
C {lab_pin.sym} 20 2110 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=l202 lab=VSS}
T {unit copy of MF, identical so the ratio holds in weak inversion} -60 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2080 0 0 {name=MSCS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 1 {name=l203 lab=sense_bias}
C {lab_pin.sym} 300 2080 0 0 {name=l204 lab=pd_b}
C {lab_pin.sym} 340 2110 0 1 {name=l205 lab=sense_sw}
C {lab_pin.sym} 340 2080 0 1 {name=l206 lab=VSS}
T {opens the copy in PD} 260 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2080 0 0 {name=MSF l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2110 0 1 {name=l207 lab=sense_bias}
C {lab_pin.sym} 620 2080 0 0 {name=l208 lab=sense_bias}
C {lab_pin.sym} 660 2050 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 660 2080 0 1 {name=l210 lab=VDD}
T {PMOS fold of the replica current} 580 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2080 0 0 {name=MSU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2110 0 1 {name=l211 lab=sense_bias}
C {lab_pin.sym} 940 2080 0 0 {name=l212 lab=pd_b}
C {lab_pin.sym} 980 2050 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 980 2080 0 1 {name=l214 lab=VDD}
T {pulls the fold off in PD} 900 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2080 0 0 {name=MSP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2110 0 1 {name=l215 lab=sense_top}
C {lab_pin.sym} 1260 2080 0 0 {name=l216 lab=sense_bias}
C {lab_pin.sym} 1300 2050 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1300 2080 0 1 {name=l218 lab=VDD}
T {copy of MSF into the sense resistor} 1220 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 2080 0 0 {name=RS1 w=0.5e-6 l=128e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2050 0 1 {name=l219 lab=sense_top}
C {lab_pin.sym} 1600 2110 0 1 {name=l220 lab=sense_tap}
T {upper part: the fall threshold sits at 80 to 90 % of the rise threshold} 1540 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1920 2080 0 0 {name=RS2 w=0.5e-6 l=508e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 2050 0 1 {name=l221 lab=sense_tap}
C {lab_pin.sym} 1920 2110 0 1 {name=l222 lab=VSS}
T {261 kohm: rise at about 58 % of the code-16 replica current at tt; rppd, so the sense tracks the trim resistor} 1860 2130 0 0 0.15 0.15 {}
T {Ready detector: NMOS near its zero-temperature-coefficient point} -80 2210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MRD1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l223 lab=ready_det}
C {lab_pin.sym} -20 2340 0 0 {name=l224 lab=sense_tap}
C {lab_pin.sym} 20 2370 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 20 2340 0 1 {name=l226 lab=VSS}
T {at about 1 uA its Vgs (0.40 to 0.51 V) barely moves with temperature} -60 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2340 0 0 {name=MRD2 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 1 {name=l227 lab=ready_det}
C {lab_pin.sym} 300 2340 0 0 {name=l228 lab=sense_top}
C {lab_pin.sym} 340 2370 0 1 {name=l229 lab=ready_hold}
C {lab_pin.sym} 340 2340 0 1 {name=l230 lab=VSS}
T {as MRD1, on the upper tap while ready} 260 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2340 0 0 {name=MRDH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 1 {name=l231 lab=ready_hold}
C {lab_pin.sym} 620 2340 0 0 {name=l232 lab=ready}
C {lab_pin.sym} 660 2370 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 660 2340 0 1 {name=l234 lab=VSS}
T {hysteresis switch} 580 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2340 0 0 {name=MRU1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l235 lab=ready_det}
C {lab_pin.sym} 940 2340 0 0 {name=l236 lab=VSS}
C {lab_pin.sym} 980 2310 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 980 2340 0 1 {name=l238 lab=VDD}
T {weak reference unit, about 0.5 uA at tt} 900 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2340 0 0 {name=MRU2 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l239 lab=ready_det}
C {lab_pin.sym} 1260 2340 0 0 {name=l240 lab=VSS}
C {lab_pin.sym} 1300 2310 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 1300 2340 0 1 {name=l242 lab=VDD}
T {weak reference unit, about 0.5 uA at tt} 1220 2390 0 0 0.15 0.15 {}
T {BIAS_READY: not PD and not ready_det, buffered} -80 2470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MYP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l243 lab=ready_n1}
C {lab_pin.sym} -20 2600 0 0 {name=l244 lab=PD}
C {lab_pin.sym} 20 2570 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 20 2600 0 1 {name=l246 lab=VDD}
T {minimum logic, small for PD leakage} -60 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2600 0 0 {name=MYP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2630 0 1 {name=l247 lab=ready}
C {lab_pin.sym} 300 2600 0 0 {name=l248 lab=ready_det}
C {lab_pin.sym} 340 2570 0 1 {name=l249 lab=ready_n1}
C {lab_pin.sym} 340 2600 0 1 {name=l250 lab=VDD}
T {minimum logic, small for PD leakage} 260 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=MYN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l251 lab=ready}
C {lab_pin.sym} 620 2600 0 0 {name=l252 lab=PD}
C {lab_pin.sym} 660 2630 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 660 2600 0 1 {name=l254 lab=VSS}
T {minimum logic, small for PD leakage} 580 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2600 0 0 {name=MYN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2570 0 1 {name=l255 lab=ready}
C {lab_pin.sym} 940 2600 0 0 {name=l256 lab=ready_det}
C {lab_pin.sym} 980 2630 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 980 2600 0 1 {name=l258 lab=VSS}
T {minimum logic, small for PD leakage} 900 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2600 0 0 {name=MOP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2630 0 1 {name=l259 lab=ready_b}
C {lab_pin.sym} 1260 2600 0 0 {name=l260 lab=ready}
C {lab_pin.sym} 1300 2570 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1300 2600 0 1 {name=l262 lab=VDD}
T {minimum logic, small for PD leakage} 1220 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MON1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l263 lab=ready_b}
C {lab_pin.sym} 1580 2600 0 0 {name=l264 lab=ready}
C {lab_pin.sym} 1620 2630 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 1620 2600 0 1 {name=l266 lab=VSS}
T {minimum logic, small for PD leakage} 1540 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2600 0 0 {name=MOP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2630 0 1 {name=l267 lab=BIAS_READY}
C {lab_pin.sym} 1900 2600 0 0 {name=l268 lab=ready_b}
C {lab_pin.sym} 1940 2570 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 1940 2600 0 1 {name=l270 lab=VDD}
T {output stage for a few gates and wire} 1860 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2600 0 0 {name=MON2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2570 0 1 {name=l271 lab=BIAS_READY}
C {lab_pin.sym} 2220 2600 0 0 {name=l272 lab=ready_b}
C {lab_pin.sym} 2260 2630 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 2260 2600 0 1 {name=l274 lab=VSS}
T {output stage} 2180 2650 0 0 0.15 0.15 {}
T {Kick stop from the sense current} -80 2730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MSK l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l958 lab=kick_sense}
C {lab_pin.sym} -20 2860 0 0 {name=l959 lab=sense_bias}
C {lab_pin.sym} 20 2830 0 1 {name=l960 lab=VDD}
C {lab_pin.sym} 20 2860 0 1 {name=l961 lab=VDD}
T {four times MSP, so kick_sense follows the current within the kick} -60 2910 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 2860 0 0 {name=RKS w=0.5e-6 l=550e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2830 0 1 {name=l962 lab=kick_sense}
C {lab_pin.sym} 320 2890 0 1 {name=l963 lab=VSS}
T {rppd like RS2, so the stop tracks the ready threshold over the corners} 260 2910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2860 0 0 {name=MKT l=5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2830 0 1 {name=l964 lab=kick_gate}
C {lab_pin.sym} 620 2860 0 0 {name=l965 lab=kick_sense}
C {lab_pin.sym} 660 2890 0 1 {name=l966 lab=kick_src}
C {lab_pin.sym} 660 2860 0 1 {name=l967 lab=VSS}
T {as long as MRD1 for the same threshold shift, and wide to take the whole reference current at once} 580 2910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MPBD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l970 lab=pre_bias}
C {lab_pin.sym} 1580 520 0 0 {name=l971 lab=PD}
C {lab_pin.sym} 1620 550 0 1 {name=l972 lab=VSS}
C {lab_pin.sym} 1620 520 0 1 {name=l973 lab=VSS}
T {clears pre_bias within a 20 ns PD pulse} 1540 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=MRPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l974 lab=REPL}
C {lab_pin.sym} 1900 520 0 0 {name=l975 lab=PD}
C {lab_pin.sym} 1940 550 0 1 {name=l976 lab=VSS}
C {lab_pin.sym} 1940 520 0 1 {name=l977 lab=VSS}
T {clears REPL within a 20 ns PD pulse; the MF diode alone left 0.1 to 0.2 V after 120 ns} 1860 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2860 0 0 {name=MKSR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2830 0 1 {name=l978 lab=kick_sense}
C {lab_pin.sym} 940 2860 0 0 {name=l979 lab=PD}
C {lab_pin.sym} 980 2890 0 1 {name=l980 lab=VSS}
C {lab_pin.sym} 980 2860 0 1 {name=l981 lab=VSS}
T {clears kick_sense within a 20 ns PD pulse; through RKS alone MKT's gate stays up for hundreds of ns and holds the kick off after release} 900 2910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2080 0 0 {name=MSTR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2050 0 1 {name=l982 lab=sense_top}
C {lab_pin.sym} 2220 2080 0 0 {name=l983 lab=PD}
C {lab_pin.sym} 2260 2110 0 1 {name=l984 lab=VSS}
C {lab_pin.sym} 2260 2080 0 1 {name=l985 lab=VSS}
T {clears both sense taps within a 20 ns PD pulse} 2180 2130 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VP}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=REPL}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VBP}
C {opin.sym} -400 -120 0 0 {name=p7 lab=BIAS_READY}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2340 0 0 {name=MCRD l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=l901 lab=VDD}
C {lab_pin.sym} 1580 2340 0 0 {name=l902 lab=ready_det}
C {lab_pin.sym} 1620 2370 0 1 {name=l903 lab=VDD}
C {lab_pin.sym} 1620 2340 0 1 {name=l904 lab=VDD}
T {gate cap to VDD: ready_det follows a fast supply ramp, which MRU1 and MRU2 are too weak to do, so BIAS_READY stays low} 1540 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1820 0 0 {name=MCRL l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 1790 0 1 {name=l905 lab=VDD}
C {lab_pin.sym} 2200 1820 0 0 {name=l906 lab=release_det}
C {lab_pin.sym} 2240 1850 0 1 {name=l907 lab=VDD}
C {lab_pin.sym} 2240 1820 0 1 {name=l908 lab=VDD}
T {as MCRD: release_det starts high, so the kick is armed at power-up} 2160 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 1820 0 0 {name=MRR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 1790 0 1 {name=l909 lab=VDD}
C {lab_pin.sym} 2520 1820 0 0 {name=l910 lab=pd_b}
C {lab_pin.sym} 2560 1850 0 1 {name=l911 lab=release_det}
C {lab_pin.sym} 2560 1820 0 1 {name=l912 lab=VDD}
T {re-arms the kick within a 20 ns PD pulse; the weak references alone take several hundred ns} 2480 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2340 0 0 {name=MRDR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2310 0 1 {name=l913 lab=VDD}
C {lab_pin.sym} 1900 2340 0 0 {name=l914 lab=pd_b}
C {lab_pin.sym} 1940 2370 0 1 {name=l915 lab=ready_det}
C {lab_pin.sym} 1940 2340 0 1 {name=l916 lab=VDD}
T {clears ready_det within a 20 ns PD pulse, so BIAS_READY cannot rise again before the bias exists} 1860 2390 0 0 0.15 0.15 {}
