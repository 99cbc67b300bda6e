v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Source device into the trimmed resistor} -80 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSS l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=src_switch}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {PD switch, wide so its drop and its mismatch stay near 2 mV and 0.03 %} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MS l=7u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=src_drain}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=VP}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=src_switch}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {280 um2, wide so that VP stays 150 mV above the OTA sink at ss, 1.08 V, 105 C and code 31} 260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MSC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=SRC}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=src_drain}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {copy of the steering switch, so source and legs sit at the same drain voltage} 580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MSK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=src_drain}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {clamps the drain, which the kick edge couples below ground} 900 50 0 0 0.15 0.15 {}
T {Charge leg 1: dump while RST1 is high, ramp while it is low} -80 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M1S l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=leg1_switch}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {PD switch, as MSS} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M1 l=7u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 1 {name=l21 lab=leg1_drain}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=VP}
C {lab_pin.sym} 340 230 0 1 {name=l23 lab=leg1_switch}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=VDD}
T {matched to MS} 260 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M1R l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l25 lab=RAMP1}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=RST1}
C {lab_pin.sym} 660 230 0 1 {name=l27 lab=leg1_drain}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=VDD}
T {steering switch, saturated with its gate at 0 V, so it cascodes the leg} 580 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M1D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=rst1_b}
C {lab_pin.sym} 980 230 0 1 {name=l31 lab=leg1_drain}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=VDD}
T {dump switch, same size as M1R so the leg drain does not move at the swap} 900 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M1K l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1260 260 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1300 290 0 1 {name=l35 lab=leg1_drain}
C {lab_pin.sym} 1300 260 0 1 {name=l36 lab=VSS}
T {drain clamp, as MSK} 1220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M1IP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l37 lab=rst1_b}
C {lab_pin.sym} 1580 260 0 0 {name=l38 lab=RST1}
C {lab_pin.sym} 1620 230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1620 260 0 1 {name=l40 lab=VDD}
T {local complement of RST1, small for PD leakage} 1540 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=M1IN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l41 lab=rst1_b}
C {lab_pin.sym} 1900 260 0 0 {name=l42 lab=RST1}
C {lab_pin.sym} 1940 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1940 260 0 1 {name=l44 lab=VSS}
T {local complement of RST1} 1860 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2240 260 0 0 {name=C1C model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 230 0 1 {name=l81 lab=RST2}
C {lab_pin.sym} 2240 290 0 1 {name=l83 lab=RAMP1}
T {cancels the charge that the falling RST1 puts on RAMP1 through M1R and the reset switch, about 2 fF from RST2, which rises a gate delay earlier on the same edge. A MOS dummy with drain and source on the ramp did the same but stopped operating points at ss_cold} 2180 310 0 0 0.15 0.15 {}
T {Charge leg 2} -80 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M2S l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l45 lab=leg2_switch}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 20 490 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l48 lab=VDD}
T {PD switch, as MSS} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M2 l=7u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 1 {name=l49 lab=leg2_drain}
C {lab_pin.sym} 300 520 0 0 {name=l50 lab=VP}
C {lab_pin.sym} 340 490 0 1 {name=l51 lab=leg2_switch}
C {lab_pin.sym} 340 520 0 1 {name=l52 lab=VDD}
T {matched to MS} 260 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=M2R l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 550 0 1 {name=l53 lab=RAMP2}
C {lab_pin.sym} 620 520 0 0 {name=l54 lab=RST2}
C {lab_pin.sym} 660 490 0 1 {name=l55 lab=leg2_drain}
C {lab_pin.sym} 660 520 0 1 {name=l56 lab=VDD}
T {steering switch, as M1R} 580 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M2D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 940 520 0 0 {name=l58 lab=rst2_b}
C {lab_pin.sym} 980 490 0 1 {name=l59 lab=leg2_drain}
C {lab_pin.sym} 980 520 0 1 {name=l60 lab=VDD}
T {dump switch, as M1D} 900 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=M2K l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1260 520 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1300 550 0 1 {name=l63 lab=leg2_drain}
C {lab_pin.sym} 1300 520 0 1 {name=l64 lab=VSS}
T {drain clamp, as MSK} 1220 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M2IP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l65 lab=rst2_b}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=RST2}
C {lab_pin.sym} 1620 490 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 520 0 1 {name=l68 lab=VDD}
T {local complement of RST2} 1540 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=M2IN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l69 lab=rst2_b}
C {lab_pin.sym} 1900 520 0 0 {name=l70 lab=RST2}
C {lab_pin.sym} 1940 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1940 520 0 1 {name=l72 lab=VSS}
T {local complement of RST2} 1860 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2240 520 0 0 {name=C2C model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 490 0 1 {name=l85 lab=RST1}
C {lab_pin.sym} 2240 550 0 1 {name=l87 lab=RAMP2}
T {as C1C} 2180 570 0 0 0.15 0.15 {}
T {Replica for bias_start} -80 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=repl_switch}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=PD}
C {lab_pin.sym} 20 750 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VDD}
T {PD switch for a quarter-size branch} -60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MR l=7u w=9.375u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 1 {name=l77 lab=REPL}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=VP}
C {lab_pin.sym} 340 750 0 1 {name=l79 lab=repl_switch}
C {lab_pin.sym} 340 780 0 1 {name=l80 lab=VDD}
T {same length as the group, scaled with MS so that a VBP unit carries 5.35 uA at code 16} 260 830 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=PD}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=RST1}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=RST2}
C {opin.sym} -400 -120 0 0 {name=p7 lab=SRC}
C {opin.sym} -400 -90 0 0 {name=p8 lab=RAMP1}
C {opin.sym} -400 -60 0 0 {name=p9 lab=RAMP2}
C {opin.sym} -400 -30 0 0 {name=p10 lab=REPL}
