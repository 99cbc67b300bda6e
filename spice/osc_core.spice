* osc_core: comparator pair, timing capacitors, reset switches, VREF decoupling
.subckt osc_core VDD VSS VREF VBP PD RAMP1 RAMP2 RST1 RST2 CMP1 CMP2

* comparators, same orientation and surroundings
xcmp1 VDD VSS RAMP1 VREF VBP PD CMP1 comparator
xcmp2 VDD VSS RAMP2 VREF VBP PD CMP2 comparator

* timing capacitors, 1024 um2 each
xc1 RAMP1 VSS cap_cmim w=32u l=32u m=1
xc2 RAMP2 VSS cap_cmim w=32u l=32u m=1

* reset switches, sized for discharge alone (the legs go to the dump while held)
xsw1 RAMP1 RST1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsw2 RAMP2 RST2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* VREF decoupling beside the comparators, 5 pF, against kick-back through the 10 kohm source
xcd1 VREF VSS cap_cmim w=41u l=41u m=1
xcd2 VREF VSS cap_cmim w=41u l=41u m=1

* estimated wire loads until the core is drawn
cw_ramp1 RAMP1 VSS 15f
cw_ramp2 RAMP2 VSS 15f
cw_cmp1 CMP1 VSS 3f
cw_cmp2 CMP2 VSS 3f
cw_vref VREF VSS 20f
.ends osc_core
