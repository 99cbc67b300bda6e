* vi_converter: OTA, PMOS mirror, trimmed resistor and start-up
.subckt vi_converter VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST1 RST2 RAMP1 RAMP2 VBP BIAS_READY

* loop: the OTA holds the resistor top (SRC) at VREF through VP
xota VDD VSS SRC VREF VP VBP ota
xmirror VDD VSS VP PD RST1 RST2 SRC RAMP1 RAMP2 REPL pmos_mirror
xres SRC VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_resistor

* kick, VBP, bias-ready and power-down pull-ups
xstart VDD VSS PD VP REPL VBP BIAS_READY bias_start

* Compensation at VP, 6.5 pF on top of about 8 pF of gate. It keeps the crossover between 0.9 and
* 2.1 MHz, below the 10 MHz transit frequency of the 7 um mirror devices, for at least 60 degrees
* at every corner, crossing and code. It goes to VDD, so supply steps do not move Vsg.
* Do not add more: it slows the kick, and 7.35 pF took start-up at ss, 1.08 V, 105 C past 600 ns.
xcvp VDD VP cap_cmim w=66u l=66u m=1

* estimated wire loads inside the block
cw_vp VP VSS 20f
cw_src SRC VSS 10f
cw_repl REPL VSS 5f
cw_vbp VBP VSS 10f
.ends vi_converter
