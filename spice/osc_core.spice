* osc_core: comparator pair, timing capacitors, reset switches, VREF decoupling
.subckt osc_core VDD VSS VREF VBP PD RAMP1 RAMP2 RST1 RST2 CMP1 CMP2

* comparators, same orientation and surroundings
xcmp1 VDD VSS RAMP1 VREF VBP PD CMP1 comparator
xcmp2 VDD VSS RAMP2 VREF VBP PD CMP2 comparator

* timing capacitors, 1024 um2 each, as units of one common-centroid array
xc1a RAMP1 VSS cap_cmim w=16u l=16u m=1
xc1b RAMP1 VSS cap_cmim w=16u l=16u m=1
xc1c RAMP1 VSS cap_cmim w=16u l=16u m=1
xc1d RAMP1 VSS cap_cmim w=16u l=16u m=1
xc2a RAMP2 VSS cap_cmim w=16u l=16u m=1
xc2b RAMP2 VSS cap_cmim w=16u l=16u m=1
xc2c RAMP2 VSS cap_cmim w=16u l=16u m=1
xc2d RAMP2 VSS cap_cmim w=16u l=16u m=1

* reset switches, sized for discharge alone (the legs go to the dump while held)
xsw1 RAMP1 RST1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsw2 RAMP2 RST2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* VREF decoupling beside the comparators, 5 pF, against kick-back through the 10 kohm source
xcd1 VREF VSS cap_cmim w=29u l=29u m=1
xcd2 VREF VSS cap_cmim w=29u l=29u m=1
xcd3 VREF VSS cap_cmim w=29u l=29u m=1
xcd4 VREF VSS cap_cmim w=29u l=29u m=1
.ends osc_core
