v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Run: READY high and PD low} -80 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=READYN}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=READY}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=READYN}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=READY}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MR1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 260 -70 0 1 {name=l10 lab=RUNX}
C {lab_pin.sym} 220 -100 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 260 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MR2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l13 lab=RUNX}
C {lab_pin.sym} 260 30 0 1 {name=l14 lab=RUN}
C {lab_pin.sym} 220 0 0 0 {name=l15 lab=READYN}
C {lab_pin.sym} 260 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MR1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 70 0 1 {name=l17 lab=RUN}
C {lab_pin.sym} 260 130 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l19 lab=PD}
C {lab_pin.sym} 260 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MR2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l21 lab=RUN}
C {lab_pin.sym} 500 130 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 460 100 0 0 {name=l23 lab=READYN}
C {lab_pin.sym} 500 100 0 1 {name=l24 lab=VSS}
T {Set input is gated by RUN, so the hold forces Q low and QB high, a legal state} -80 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MS1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 370 0 1 {name=l26 lab=SB}
C {lab_pin.sym} -20 340 0 0 {name=l27 lab=CMP1}
C {lab_pin.sym} 20 340 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 340 0 0 {name=MS2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 310 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 260 370 0 1 {name=l30 lab=SB}
C {lab_pin.sym} 220 340 0 0 {name=l31 lab=RUN}
C {lab_pin.sym} 260 340 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=SB}
C {lab_pin.sym} 20 490 0 1 {name=l34 lab=SX}
C {lab_pin.sym} -20 460 0 0 {name=l35 lab=CMP1}
C {lab_pin.sym} 20 460 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 460 0 0 {name=MS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 430 0 1 {name=l37 lab=SX}
C {lab_pin.sym} 260 490 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 220 460 0 0 {name=l39 lab=RUN}
C {lab_pin.sym} 260 460 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 340 0 0 {name=MB1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 500 370 0 1 {name=l42 lab=RB}
C {lab_pin.sym} 460 340 0 0 {name=l43 lab=CMP2}
C {lab_pin.sym} 500 340 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 460 0 0 {name=MB1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 430 0 1 {name=l45 lab=RB}
C {lab_pin.sym} 500 490 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 460 460 0 0 {name=l47 lab=CMP2}
C {lab_pin.sym} 500 460 0 1 {name=l48 lab=VSS}
T {NAND latch, QB gate takes RUN} -80 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MQ1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 710 0 1 {name=l50 lab=Q}
C {lab_pin.sym} -20 680 0 0 {name=l51 lab=SB}
C {lab_pin.sym} 20 680 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 680 0 0 {name=MQ2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 650 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 260 710 0 1 {name=l54 lab=Q}
C {lab_pin.sym} 220 680 0 0 {name=l55 lab=QB}
C {lab_pin.sym} 260 680 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MQ1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=Q}
C {lab_pin.sym} 20 830 0 1 {name=l58 lab=QX}
C {lab_pin.sym} -20 800 0 0 {name=l59 lab=SB}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MQ2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 1 {name=l61 lab=QX}
C {lab_pin.sym} 260 830 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l63 lab=QB}
C {lab_pin.sym} 260 800 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 680 0 0 {name=MP1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 650 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 500 710 0 1 {name=l66 lab=QB}
C {lab_pin.sym} 460 680 0 0 {name=l67 lab=RB}
C {lab_pin.sym} 500 680 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 680 0 0 {name=MP2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 650 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 740 710 0 1 {name=l70 lab=QB}
C {lab_pin.sym} 700 680 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 740 680 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 680 0 0 {name=MP3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 650 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 980 710 0 1 {name=l74 lab=QB}
C {lab_pin.sym} 940 680 0 0 {name=l75 lab=RUN}
C {lab_pin.sym} 980 680 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MP1N l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l77 lab=QB}
C {lab_pin.sym} 500 830 0 1 {name=l78 lab=PX1}
C {lab_pin.sym} 460 800 0 0 {name=l79 lab=RB}
C {lab_pin.sym} 500 800 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MP2N l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l81 lab=PX1}
C {lab_pin.sym} 740 830 0 1 {name=l82 lab=PX2}
C {lab_pin.sym} 700 800 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 740 800 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MP3N l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l85 lab=PX2}
C {lab_pin.sym} 980 830 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 940 800 0 0 {name=l87 lab=RUN}
C {lab_pin.sym} 980 800 0 1 {name=l88 lab=VSS}
T {RST1 = Q or hold, RST2 = QB or hold. With Q and QB both high, both capacitors discharge and the latch resolves} -80 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MN1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 20 1050 0 1 {name=l90 lab=QN}
C {lab_pin.sym} -20 1020 0 0 {name=l91 lab=Q}
C {lab_pin.sym} 20 1020 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MN1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l93 lab=QN}
C {lab_pin.sym} 20 1170 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} -20 1140 0 0 {name=l95 lab=Q}
C {lab_pin.sym} 20 1140 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1020 0 0 {name=MT1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 990 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 260 1050 0 1 {name=l98 lab=RST1}
C {lab_pin.sym} 220 1020 0 0 {name=l99 lab=QN}
C {lab_pin.sym} 260 1020 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1020 0 0 {name=MT2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 990 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 500 1050 0 1 {name=l102 lab=RST1}
C {lab_pin.sym} 460 1020 0 0 {name=l103 lab=RUN}
C {lab_pin.sym} 500 1020 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1140 0 0 {name=MT1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1110 0 1 {name=l105 lab=RST1}
C {lab_pin.sym} 260 1170 0 1 {name=l106 lab=TX1}
C {lab_pin.sym} 220 1140 0 0 {name=l107 lab=QN}
C {lab_pin.sym} 260 1140 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1140 0 0 {name=MT2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1110 0 1 {name=l109 lab=TX1}
C {lab_pin.sym} 500 1170 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 460 1140 0 0 {name=l111 lab=RUN}
C {lab_pin.sym} 500 1140 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1020 0 0 {name=MN2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 740 1050 0 1 {name=l114 lab=QBN}
C {lab_pin.sym} 700 1020 0 0 {name=l115 lab=QB}
C {lab_pin.sym} 740 1020 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1140 0 0 {name=MN2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1110 0 1 {name=l117 lab=QBN}
C {lab_pin.sym} 740 1170 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 700 1140 0 0 {name=l119 lab=QB}
C {lab_pin.sym} 740 1140 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1020 0 0 {name=MU1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 990 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 980 1050 0 1 {name=l122 lab=RST2}
C {lab_pin.sym} 940 1020 0 0 {name=l123 lab=QBN}
C {lab_pin.sym} 980 1020 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1020 0 0 {name=MU2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1220 1050 0 1 {name=l126 lab=RST2}
C {lab_pin.sym} 1180 1020 0 0 {name=l127 lab=RUN}
C {lab_pin.sym} 1220 1020 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1140 0 0 {name=MU1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1110 0 1 {name=l129 lab=RST2}
C {lab_pin.sym} 980 1170 0 1 {name=l130 lab=UX1}
C {lab_pin.sym} 940 1140 0 0 {name=l131 lab=QBN}
C {lab_pin.sym} 980 1140 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=MU2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1110 0 1 {name=l133 lab=UX1}
C {lab_pin.sym} 1220 1170 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1180 1140 0 0 {name=l135 lab=RUN}
C {lab_pin.sym} 1220 1140 0 1 {name=l136 lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=CMP1}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=CMP2}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=READY}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=PD}
C {opin.sym} -300 -120 0 0 {name=p7 lab=Q}
C {opin.sym} -300 -90 0 0 {name=p8 lab=QB}
C {opin.sym} -300 -60 0 0 {name=p9 lab=RST1}
C {opin.sym} -300 -30 0 0 {name=p10 lab=RST2}
