* Whole-macro fixture: the board around wake_osc
* Each deck adds its own sources: vsup (supply), vref_src (reference) and pd_n (PD, inverted).

* supply through the bond wire and the pad
.include supply.sp

* stimulus drivers on their own supply, so that only the macro is measured
vdrv vdrv 0 {vdd}

* reference through its source impedance
rref vref_src vref 10k

* power-down through a kit inverter
xpd pd pd_n vdrv 0 sg13g2_inv_1

* trim code on static pins
vt0 trim0_n 0 {vdd * (1 - (floor(code / 1) - 2 * floor(code / 2)))}
vt1 trim1_n 0 {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))}
vt2 trim2_n 0 {vdd * (1 - (floor(code / 4) - 2 * floor(code / 8)))}
vt3 trim3_n 0 {vdd * (1 - (floor(code / 8) - 2 * floor(code / 16)))}
vt4 trim4_n 0 {vdd * (1 - (floor(code / 16) - 2 * floor(code / 32)))}
xt0 trim0 trim0_n vdrv 0 sg13g2_inv_1
xt1 trim1 trim1_n vdrv 0 sg13g2_inv_1
xt2 trim2 trim2_n vdrv 0 sg13g2_inv_1
xt3 trim3 trim3_n vdrv 0 sg13g2_inv_1
xt4 trim4 trim4_n vdrv 0 sg13g2_inv_1

* macro and its load
xdut vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 clk_out bias_ready wake_osc
cload clk_out 0 100f

.include ../spice/vi_converter.spice
.include ../spice/wake_osc.spice
