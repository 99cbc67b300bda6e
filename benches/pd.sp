* pd: power-down current of the whole macro
.param code=16

* supply through the bond wire
vsup vsup 0 {vdd}
rsup vsup vdd_r 1
lsup vdd_r vdd 1n

* stimulus drivers on their own supply, so that only the macro is measured
vdrv vdrv 0 {vdd}

* reference through its source impedance
vref vref_src 0 {vref}
rref vref_src vref 10k

* power-down held high
vpd pd_n 0 0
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
.include ../spice/osc_core.spice
.include ../spice/wake_osc.spice

.control
set num_threads=1
save v(clk_out) v(bias_ready) i(vsup)
tran 1n 2u
meas tran idd avg i(vsup) from=1.5u to=2u
let idd_na = -idd * 1e9
echo idd_na = $&idd_na
meas tran clk_max max v(clk_out) from=1.5u to=2u
meas tran ready_max max v(bias_ready) from=1.5u to=2u
rusage time
.endc
.end
