v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tail: seven units of the VBP diode, about 31 uA at tt. The seventh unit raises gm1 against the mirror offsets. Every PMOS but the output inverter and the row dummies hangs on the PD switch, because long NMOS devices leak at 105 C} -80 -140 0 0 0.25 0.25 {}
T {Dummies at the ends of the tail, quad and load rows. Gate and outer stripe are tied to VDD, so each is off with its drain on the row's end net and none sits at zero bias on TAIL or TAILS. Being beside the PD switch, they raise the power-down current at ff_hot from 391.6 to 434.4 nA (design notes)} -80 1420 0 0 0.25 0.25 {}
T {MDT1: tail row end on TAIL, one tail unit in size} -40 1560 0 0 0.2 0.2 {}
T {MDT2: tail row end on TAILS, one tail unit in size} 200 1560 0 0 0.2 0.2 {}
T {MDQ: the four quad row ends, one input finger each} 440 1560 0 0 0.2 0.2 {}
T {MDL: the two load row ends, one load finger each} 680 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MT1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=TAILS}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MT2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 1 {name=l5 lab=TAILS}
C {lab_pin.sym} 220 -60 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 260 -60 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=MT3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l9 lab=TAILS}
C {lab_pin.sym} 460 -60 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 500 -30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 500 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=MT4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -90 0 1 {name=l216 lab=TAILS}
C {lab_pin.sym} 700 -60 0 0 {name=l217 lab=VBP}
C {lab_pin.sym} 740 -30 0 1 {name=l218 lab=TAIL}
C {lab_pin.sym} 740 -60 0 1 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -60 0 0 {name=MT5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -90 0 1 {name=l220 lab=TAILS}
C {lab_pin.sym} 940 -60 0 0 {name=l221 lab=VBP}
C {lab_pin.sym} 980 -30 0 1 {name=l222 lab=TAIL}
C {lab_pin.sym} 980 -60 0 1 {name=l223 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MT6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l224 lab=TAILS}
C {lab_pin.sym} 1180 -60 0 0 {name=l225 lab=VBP}
C {lab_pin.sym} 1220 -30 0 1 {name=l226 lab=TAIL}
C {lab_pin.sym} 1220 -60 0 1 {name=l227 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -60 0 0 {name=MT7 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -90 0 1 {name=l228 lab=TAILS}
C {lab_pin.sym} 1420 -60 0 0 {name=l229 lab=VBP}
C {lab_pin.sym} 1460 -30 0 1 {name=l230 lab=TAIL}
C {lab_pin.sym} 1460 -60 0 1 {name=l231 lab=VDD}
T {PD switch: 20u x 0.13u drops about 7 mV at tt and carries most of the power-down leakage at ff_hot} 1640 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -60 0 0 {name=MTS l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -90 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 1660 -60 0 0 {name=l301 lab=PD}
C {lab_pin.sym} 1700 -30 0 1 {name=l302 lab=TAILS}
C {lab_pin.sym} 1700 -60 0 1 {name=l303 lab=VDD}
T {Input quad: M1A and M1B (INP) on one diagonal, M2A and M2B (INN) on the other. 3x minimum length, 18.7 um2 a side for about 0.65 mV sigma} -80 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M1A l=0.39u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=D1}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 180 0 0 {name=M1B l=0.39u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 150 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 220 180 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 260 210 0 1 {name=l19 lab=D1}
C {lab_pin.sym} 260 180 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 180 0 0 {name=M2A l=0.39u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 150 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 460 180 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 500 210 0 1 {name=l23 lab=D2}
C {lab_pin.sym} 500 180 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 180 0 0 {name=M2B l=0.39u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 700 180 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 740 210 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 740 180 0 1 {name=l28 lab=VDD}
T {Diode loads 2.5u x 2.25u: the length sets their share of the offset, and the narrow width keeps D1 and D2 light and leaves the input pair about 0.2 V of drain headroom at balance at ff_hot} -80 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=2.25u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=D1}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=M4 l=2.25u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l33 lab=D2}
C {lab_pin.sym} 220 400 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 260 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=l36 lab=VSS}
T {Stage two: copies at 0.56 of the load width and the same length, about 8 uA a branch at balance. More width costs current, less raises the offset} 400 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M5A l=2.25u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l37 lab=A}
C {lab_pin.sym} 460 400 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 500 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 500 400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=M5B l=2.25u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l41 lab=E}
C {lab_pin.sym} 700 400 0 0 {name=l42 lab=D1}
C {lab_pin.sym} 740 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M6A l=2.25u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l45 lab=F}
C {lab_pin.sym} 940 400 0 0 {name=l46 lab=D2}
C {lab_pin.sym} 980 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M6B l=2.25u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l49 lab=B}
C {lab_pin.sym} 1180 400 0 0 {name=l50 lab=D2}
C {lab_pin.sym} 1220 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l52 lab=VSS}
T {PMOS mirrors 1u x 0.75u keep E, F, A and B small, so A and B leave the rails quickly after the crossing} 400 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 620 0 0 {name=M7 l=0.75u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 590 0 1 {name=l53 lab=TAILS}
C {lab_pin.sym} 460 620 0 0 {name=l54 lab=F}
C {lab_pin.sym} 500 650 0 1 {name=l55 lab=F}
C {lab_pin.sym} 500 620 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 620 0 0 {name=M8 l=0.75u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 590 0 1 {name=l57 lab=TAILS}
C {lab_pin.sym} 700 620 0 0 {name=l58 lab=F}
C {lab_pin.sym} 740 650 0 1 {name=l59 lab=A}
C {lab_pin.sym} 740 620 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 620 0 0 {name=M9 l=0.75u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 590 0 1 {name=l61 lab=TAILS}
C {lab_pin.sym} 940 620 0 0 {name=l62 lab=E}
C {lab_pin.sym} 980 650 0 1 {name=l63 lab=E}
C {lab_pin.sym} 980 620 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 620 0 0 {name=M10 l=0.75u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l65 lab=TAILS}
C {lab_pin.sym} 1180 620 0 0 {name=l66 lab=E}
C {lab_pin.sym} 1220 650 0 1 {name=l67 lab=B}
C {lab_pin.sym} 1220 620 0 1 {name=l68 lab=VDD}
T {Regenerative stage: its tail copies D1 and D2 together at one fifth of a load, so it carries a fixed share of the preamplifier tail. M11 and M12 are 0.35u long for a lower Vt, because A and B balance near 0.33 V at ss_cold. Its PMOS loads are minimum size for speed, with cross-coupled and diode devices equal, so any hysteresis comes from their mismatch} 400 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M20 l=2.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=S}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=D1}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 900 0 0 {name=M21 l=2.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=l73 lab=S}
C {lab_pin.sym} 220 900 0 0 {name=l74 lab=D2}
C {lab_pin.sym} 260 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 260 900 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=M11 l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l77 lab=R1}
C {lab_pin.sym} 460 900 0 0 {name=l78 lab=A}
C {lab_pin.sym} 500 930 0 1 {name=l79 lab=S}
C {lab_pin.sym} 500 900 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M12 l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l81 lab=R2}
C {lab_pin.sym} 700 900 0 0 {name=l82 lab=B}
C {lab_pin.sym} 740 930 0 1 {name=l83 lab=S}
C {lab_pin.sym} 740 900 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1100 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1070 0 1 {name=l85 lab=TAILS}
C {lab_pin.sym} 460 1100 0 0 {name=l86 lab=R2}
C {lab_pin.sym} 500 1130 0 1 {name=l87 lab=R1}
C {lab_pin.sym} 500 1100 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1100 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l89 lab=TAILS}
C {lab_pin.sym} 700 1100 0 0 {name=l90 lab=R1}
C {lab_pin.sym} 740 1130 0 1 {name=l91 lab=R2}
C {lab_pin.sym} 740 1100 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1100 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l93 lab=TAILS}
C {lab_pin.sym} 940 1100 0 0 {name=l94 lab=R1}
C {lab_pin.sym} 980 1130 0 1 {name=l95 lab=R1}
C {lab_pin.sym} 980 1100 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l97 lab=TAILS}
C {lab_pin.sym} 1180 1100 0 0 {name=l98 lab=R2}
C {lab_pin.sym} 1220 1130 0 1 {name=l99 lab=R2}
C {lab_pin.sym} 1220 1100 0 1 {name=l100 lab=VDD}
T {Output buffer: PMOS pair into an NMOS mirror switches where R1 equals R2, then an inverter. The 0.8u pair and 0.26u mirror pass current only around a decision, so they cost speed, not supply current} 1400 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 900 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 870 0 1 {name=l101 lab=TAILS}
C {lab_pin.sym} 1420 900 0 0 {name=l102 lab=R2}
C {lab_pin.sym} 1460 930 0 1 {name=l103 lab=X}
C {lab_pin.sym} 1460 900 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 900 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l105 lab=TAILS}
C {lab_pin.sym} 1660 900 0 0 {name=l106 lab=R1}
C {lab_pin.sym} 1700 930 0 1 {name=l107 lab=Y}
C {lab_pin.sym} 1700 900 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1100 0 0 {name=M18 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l109 lab=X}
C {lab_pin.sym} 1420 1100 0 0 {name=l110 lab=Y}
C {lab_pin.sym} 1460 1130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1460 1100 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1100 0 0 {name=M17 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l113 lab=Y}
C {lab_pin.sym} 1660 1100 0 0 {name=l114 lab=Y}
C {lab_pin.sym} 1700 1130 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1700 1100 0 1 {name=l116 lab=VSS}
T {Output inverter: 0.6u over 0.3u for similar edges into the latch input} 1880 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 900 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 870 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1900 900 0 0 {name=l118 lab=X}
C {lab_pin.sym} 1940 930 0 1 {name=l119 lab=OUT}
C {lab_pin.sym} 1940 900 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 1 {name=l121 lab=OUT}
C {lab_pin.sym} 1900 1100 0 0 {name=l122 lab=X}
C {lab_pin.sym} 1940 1130 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1940 1100 0 1 {name=l124 lab=VSS}
T {Holds X low in power-down, when its PMOS side has no supply} 1880 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1300 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1270 0 1 {name=l310 lab=X}
C {lab_pin.sym} 1900 1300 0 0 {name=l311 lab=PD}
C {lab_pin.sym} 1940 1330 0 1 {name=l312 lab=VSS}
C {lab_pin.sym} 1940 1300 0 1 {name=l313 lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=VBP}
C {ipin.sym} -300 -150 0 0 {name=p7 lab=PD}
C {opin.sym} -300 -120 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MDT1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l400 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 20 1530 0 1 {name=l402 lab=TAIL}
C {lab_pin.sym} 20 1500 0 1 {name=l403 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1500 0 0 {name=MDT2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1470 0 1 {name=l404 lab=VDD}
C {lab_pin.sym} 220 1500 0 0 {name=l405 lab=VDD}
C {lab_pin.sym} 260 1530 0 1 {name=l406 lab=TAILS}
C {lab_pin.sym} 260 1500 0 1 {name=l407 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1500 0 0 {name=MDQ l=0.39u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l408 lab=VDD}
C {lab_pin.sym} 460 1500 0 0 {name=l409 lab=VDD}
C {lab_pin.sym} 500 1530 0 1 {name=l410 lab=TAIL}
C {lab_pin.sym} 500 1500 0 1 {name=l411 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=MDL l=0.75u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l412 lab=VDD}
C {lab_pin.sym} 700 1500 0 0 {name=l413 lab=VDD}
C {lab_pin.sym} 740 1530 0 1 {name=l414 lab=TAILS}
C {lab_pin.sym} 740 1500 0 1 {name=l415 lab=VDD}
