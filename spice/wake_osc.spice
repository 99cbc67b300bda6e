* wake_osc: the whole macro
.subckt wake_osc VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK_OUT BIAS_READY

xvi VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST1 RST2 RAMP1 RAMP2 VBP BIAS_READY vi_converter
xcore VDD VSS VREF VBP PD RAMP1 RAMP2 RST1 RST2 CMP1 CMP2 osc_core
xlatch VDD VSS CMP1 CMP2 BIAS_READY PD Q QB RST1 RST2 sr_latch
xdriver VDD VSS Q CLK_OUT clock_driver

* estimated wire loads between blocks
cw_rst1 RST1 VSS 10f
cw_rst2 RST2 VSS 10f
cw_vbp VBP VSS 20f
cw_q Q VSS 3f
cw_ready BIAS_READY VSS 5f
.ends wake_osc
