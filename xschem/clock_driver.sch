v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Two inverters into 100 fF. The last stage gives about 0.3 ns edges at ss_cold and leaks little in power-down} -80 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MA1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=MID}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=MID}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MA2P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 260 -30 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 220 -60 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 260 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 260 90 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=MID}
C {lab_pin.sym} 260 60 0 1 {name=l16 lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -210 0 0 {name=p4 lab=OUT}
