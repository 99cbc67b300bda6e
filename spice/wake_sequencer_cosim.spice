* wake_sequencer RTL in the transistor benches, through d_cosim and Icarus

.subckt wake_sequencer_cosim VDD VSS CLK BIAS_READY PD CLK_VALID

* Input bridges
* One threshold at VDD/2 for both levels: a window between in_low and in_high
* would pass x to Icarus, and 0->x->1 on clk is two posedges in Verilog.
ainputs [%vd(CLK VSS) %vd(BIAS_READY VSS) %vd(PD VSS)] [clk_d ready_d pd_d] sequencer_in
.model sequencer_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

* RTL, delay as clock to Q of a sg13g2 flop
asequencer [clk_d ready_d pd_d] [valid_d] sequencer_rtl
.model sequencer_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"] delay=120p)

* Output bridge, edges of an x1 buffer into a light load
aoutput [valid_d] [%vd(CLK_VALID VSS)] sequencer_out
.model sequencer_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2f t_rise=80p t_fall=80p)

.ends wake_sequencer_cosim
