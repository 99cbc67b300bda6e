v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Base segment: an rhigh share in series with the rppd. base_length sets R16 (about 26.3 kohm at typical, 27 C), so that code 16 runs near 9.9 MHz at typical and codes 0 and 31 still reach 10 MHz within 2 % at ff, 1.32 V, -40 C and ss, 1.08 V, 105 C} -80 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RH w=4.4e-6 l=share_length model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l85 lab=TOP}
C {lab_pin.sym} 0 30 0 1 {name=l86 lab=base_joint}
T {1.36 kohm, about 5 % of R16, takes the coefficient of R16 from about +150 to +25 ppm/K (tt, -40 to 105 C).
Its +-25 % corner spread moves the picked code by about one at ss_cold and ff_hot,
so a larger share would crowd codes 29 and 2.
4.4 um x 4.2 um, since rhigh mismatches about three times worse than rppd} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RB w=2e-6 l=base_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l1 lab=base_joint}
C {lab_pin.sym} 1280 30 0 1 {name=l2 lab=tap31}
T {R_base, 2 um wide for matching and a 15 % tolerance, shortened by the rhigh share} 1220 50 0 0 0.15 0.15 {}
T {Bit 4: units 30 to 15} -80 130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RU30 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l3 lab=tap31}
C {lab_pin.sym} 0 290 0 1 {name=l4 lab=tap30}
T {R_u segment, 2 um wide; unit_length sets R_u (1.45 % of R16)} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=RU29 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 1 {name=l5 lab=tap30}
C {lab_pin.sym} 320 290 0 1 {name=l6 lab=tap29}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=RU28 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 1 {name=l7 lab=tap29}
C {lab_pin.sym} 640 290 0 1 {name=l8 lab=tap28}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=RU27 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 1 {name=l9 lab=tap28}
C {lab_pin.sym} 960 290 0 1 {name=l10 lab=tap27}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=RU26 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 1 {name=l11 lab=tap27}
C {lab_pin.sym} 1280 290 0 1 {name=l12 lab=tap26}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=RU25 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 1 {name=l13 lab=tap26}
C {lab_pin.sym} 1600 290 0 1 {name=l14 lab=tap25}
C {sg13g2_pr/rppd.sym} 1920 260 0 0 {name=RU24 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 230 0 1 {name=l15 lab=tap25}
C {lab_pin.sym} 1920 290 0 1 {name=l16 lab=tap24}
C {sg13g2_pr/rppd.sym} 2240 260 0 0 {name=RU23 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 230 0 1 {name=l17 lab=tap24}
C {lab_pin.sym} 2240 290 0 1 {name=l18 lab=tap23}
T {} -80 390 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RU22 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l19 lab=tap23}
C {lab_pin.sym} 0 550 0 1 {name=l20 lab=tap22}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=RU21 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 1 {name=l21 lab=tap22}
C {lab_pin.sym} 320 550 0 1 {name=l22 lab=tap21}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=RU20 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 1 {name=l23 lab=tap21}
C {lab_pin.sym} 640 550 0 1 {name=l24 lab=tap20}
C {sg13g2_pr/rppd.sym} 960 520 0 0 {name=RU19 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 490 0 1 {name=l25 lab=tap20}
C {lab_pin.sym} 960 550 0 1 {name=l26 lab=tap19}
C {sg13g2_pr/rppd.sym} 1280 520 0 0 {name=RU18 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 490 0 1 {name=l27 lab=tap19}
C {lab_pin.sym} 1280 550 0 1 {name=l28 lab=tap18}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=RU17 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 1 {name=l29 lab=tap18}
C {lab_pin.sym} 1600 550 0 1 {name=l30 lab=tap17}
C {sg13g2_pr/rppd.sym} 1920 520 0 0 {name=RU16 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 490 0 1 {name=l31 lab=tap17}
C {lab_pin.sym} 1920 550 0 1 {name=l32 lab=tap16}
C {sg13g2_pr/rppd.sym} 2240 520 0 0 {name=RU15 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 490 0 1 {name=l33 lab=tap16}
C {lab_pin.sym} 2240 550 0 1 {name=l34 lab=tap15}
T {Bit 3: units 14 to 7} -80 650 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RU14 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l35 lab=tap15}
C {lab_pin.sym} 0 810 0 1 {name=l36 lab=tap14}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=RU13 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 750 0 1 {name=l37 lab=tap14}
C {lab_pin.sym} 320 810 0 1 {name=l38 lab=tap13}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=RU12 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 750 0 1 {name=l39 lab=tap13}
C {lab_pin.sym} 640 810 0 1 {name=l40 lab=tap12}
C {sg13g2_pr/rppd.sym} 960 780 0 0 {name=RU11 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 750 0 1 {name=l41 lab=tap12}
C {lab_pin.sym} 960 810 0 1 {name=l42 lab=tap11}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=RU10 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 750 0 1 {name=l43 lab=tap11}
C {lab_pin.sym} 1280 810 0 1 {name=l44 lab=tap10}
C {sg13g2_pr/rppd.sym} 1600 780 0 0 {name=RU9 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 750 0 1 {name=l45 lab=tap10}
C {lab_pin.sym} 1600 810 0 1 {name=l46 lab=tap9}
C {sg13g2_pr/rppd.sym} 1920 780 0 0 {name=RU8 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 750 0 1 {name=l47 lab=tap9}
C {lab_pin.sym} 1920 810 0 1 {name=l48 lab=tap8}
C {sg13g2_pr/rppd.sym} 2240 780 0 0 {name=RU7 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 750 0 1 {name=l49 lab=tap8}
C {lab_pin.sym} 2240 810 0 1 {name=l50 lab=tap7}
T {Bit 2: units 6 to 3, bit 1: units 2 and 1, bit 0: unit 0} -80 910 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RU6 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l51 lab=tap7}
C {lab_pin.sym} 0 1070 0 1 {name=l52 lab=tap6}
C {sg13g2_pr/rppd.sym} 320 1040 0 0 {name=RU5 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1010 0 1 {name=l53 lab=tap6}
C {lab_pin.sym} 320 1070 0 1 {name=l54 lab=tap5}
C {sg13g2_pr/rppd.sym} 640 1040 0 0 {name=RU4 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1010 0 1 {name=l55 lab=tap5}
C {lab_pin.sym} 640 1070 0 1 {name=l56 lab=tap4}
C {sg13g2_pr/rppd.sym} 960 1040 0 0 {name=RU3 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1010 0 1 {name=l57 lab=tap4}
C {lab_pin.sym} 960 1070 0 1 {name=l58 lab=tap3}
C {sg13g2_pr/rppd.sym} 1280 1040 0 0 {name=RU2 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1010 0 1 {name=l59 lab=tap3}
C {lab_pin.sym} 1280 1070 0 1 {name=l60 lab=tap2}
C {sg13g2_pr/rppd.sym} 1600 1040 0 0 {name=RU1 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1010 0 1 {name=l61 lab=tap2}
C {lab_pin.sym} 1600 1070 0 1 {name=l62 lab=tap1}
C {sg13g2_pr/rppd.sym} 1920 1040 0 0 {name=RU0 w=2e-6 l=unit_length model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1010 0 1 {name=l63 lab=tap1}
C {lab_pin.sym} 1920 1070 0 1 {name=l64 lab=VSS}
T {Bit switches at the ground end} -80 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MB4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l65 lab=tap31}
C {lab_pin.sym} -20 1300 0 0 {name=l66 lab=TRIM4}
C {lab_pin.sym} 20 1330 0 1 {name=l67 lab=tap15}
C {lab_pin.sym} 20 1300 0 1 {name=l68 lab=VSS}
T {five on add 0.35 to 0.41 % of R(31) over the corners} -60 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MB3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l69 lab=tap15}
C {lab_pin.sym} 300 1300 0 0 {name=l70 lab=TRIM3}
C {lab_pin.sym} 340 1330 0 1 {name=l71 lab=tap7}
C {lab_pin.sym} 340 1300 0 1 {name=l72 lab=VSS}
T {as MB4} 260 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=MB2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l73 lab=tap7}
C {lab_pin.sym} 620 1300 0 0 {name=l74 lab=TRIM2}
C {lab_pin.sym} 660 1330 0 1 {name=l75 lab=tap3}
C {lab_pin.sym} 660 1300 0 1 {name=l76 lab=VSS}
T {as MB4} 580 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=MB1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l77 lab=tap3}
C {lab_pin.sym} 940 1300 0 0 {name=l78 lab=TRIM1}
C {lab_pin.sym} 980 1330 0 1 {name=l79 lab=tap1}
C {lab_pin.sym} 980 1300 0 1 {name=l80 lab=VSS}
T {as MB4} 900 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 0 {name=MB0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l81 lab=tap1}
C {lab_pin.sym} 1260 1300 0 0 {name=l82 lab=TRIM0}
C {lab_pin.sym} 1300 1330 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1300 1300 0 1 {name=l84 lab=VSS}
T {as MB4} 1220 1350 0 0 0.15 0.15 {}
C {code.sym} -400 1560 0 0 {name=params only_toplevel=false value=".param unit_length=2.77u base_length=146.65u share_length=4.2u"}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=TRIM4}
