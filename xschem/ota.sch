v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tail and input pair} -80 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {one VBP unit; a larger tail raises gm and needs more capacitance at VP for the same margin} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=diode_p}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=tail}
T {40 um2 for 0.49 mV sigma; weak inversion and bulk on the tail keep Vsg low for the tail at ss_cold} 260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=diode_n}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=tail}
T {matched to M1} 580 50 0 0 0.15 0.15 {}
T {Input-side diodes} -80 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M3 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=diode_p}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=diode_p}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=diode_p_mid}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=VSS}
T {upper half of a split-length device: it holds the lower half near 0.1 V and triples the output resistance} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M3B l=6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l17 lab=diode_p_mid}
C {lab_pin.sym} 300 260 0 0 {name=l18 lab=diode_p}
C {lab_pin.sym} 340 290 0 1 {name=l19 lab=diode_p_deg}
C {lab_pin.sym} 340 260 0 1 {name=l20 lab=VSS}
T {lower half carries the matching, moderate inversion so the sink still saturates with OUT at 0.3 V} 260 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R3 w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 1 {name=l21 lab=diode_p_deg}
C {lab_pin.sym} 640 290 0 1 {name=l22 lab=VSS}
T {20 kohm, 0.05 V at 2.7 uA: cuts the mirror offset by about 2 and raises the output resistance} 580 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=M4 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l23 lab=diode_n}
C {lab_pin.sym} 940 260 0 0 {name=l24 lab=diode_n}
C {lab_pin.sym} 980 290 0 1 {name=l25 lab=diode_n_mid}
C {lab_pin.sym} 980 260 0 1 {name=l26 lab=VSS}
T {as M3} 900 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M4B l=6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l27 lab=diode_n_mid}
C {lab_pin.sym} 1260 260 0 0 {name=l28 lab=diode_n}
C {lab_pin.sym} 1300 290 0 1 {name=l29 lab=diode_n_deg}
C {lab_pin.sym} 1300 260 0 1 {name=l30 lab=VSS}
T {as M3B} 1220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R4 w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 1 {name=l31 lab=diode_n_deg}
C {lab_pin.sym} 1600 290 0 1 {name=l32 lab=VSS}
T {as R3} 1540 310 0 0 0.15 0.15 {}
T {Output sink and fold to the PMOS mirror} -80 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M5 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=diode_p}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=sink_mid}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
T {copy of M3} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=M5B l=6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l37 lab=sink_mid}
C {lab_pin.sym} 300 520 0 0 {name=l38 lab=diode_p}
C {lab_pin.sym} 340 550 0 1 {name=l39 lab=sink_deg}
C {lab_pin.sym} 340 520 0 1 {name=l40 lab=VSS}
T {copy of M3B} 260 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=R5 w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 1 {name=l41 lab=sink_deg}
C {lab_pin.sym} 640 550 0 1 {name=l42 lab=VSS}
T {copy of R3} 580 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=M6 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l43 lab=fold}
C {lab_pin.sym} 940 520 0 0 {name=l44 lab=diode_n}
C {lab_pin.sym} 980 550 0 1 {name=l45 lab=fold_mid}
C {lab_pin.sym} 980 520 0 1 {name=l46 lab=VSS}
T {copy of M4} 900 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=M6B l=6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l47 lab=fold_mid}
C {lab_pin.sym} 1260 520 0 0 {name=l48 lab=diode_n}
C {lab_pin.sym} 1300 550 0 1 {name=l49 lab=fold_deg}
C {lab_pin.sym} 1300 520 0 1 {name=l50 lab=VSS}
T {copy of M4B} 1220 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=R6 w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 1 {name=l51 lab=fold_deg}
C {lab_pin.sym} 1600 550 0 1 {name=l52 lab=VSS}
T {copy of R4} 1540 570 0 0 0.15 0.15 {}
T {Output source} -80 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M7 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l53 lab=fold}
C {lab_pin.sym} -20 780 0 0 {name=l54 lab=fold}
C {lab_pin.sym} 20 750 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l56 lab=VDD}
T {long PMOS mirror for output resistance; 0.2 V overdrive leaves OUT up to VDD - 0.3 V} -60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=M8 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 300 780 0 0 {name=l58 lab=fold}
C {lab_pin.sym} 340 750 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 340 780 0 1 {name=l60 lab=VDD}
T {copy of M7} 260 830 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -180 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=VBP}
