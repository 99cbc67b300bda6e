* drift: whole macro at code 16, over the supply and temperature box
.param code=16
.param t_release=100n

* supply through the bond wire
vsup vsup 0 {vdd}
rsup vsup vdd_r 1
lsup vdd_r vdd 1n

* stimulus drivers on their own supply, so that only the macro is measured
vdrv vdrv 0 {vdd}

* reference through its source impedance
vref vref_src 0 {vref}
rref vref_src vref 10k

* power-down, released after the operating point
vpd pd_n 0 pwl(0 0 {t_release} 0 {t_release + 200p} {vdd})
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
set wr_singlescale
set wr_vecnames
save v(clk_out)

* reference point, then the corners of the box
* The temperature is set after reset, which would restore the deck's own
alterparam vdd=1.2
reset
option temp=27
tran 0.2n 3u
wrdata clk_ref.txt v(clk_out)

alterparam vdd=1.08
reset
option temp=-40
tran 0.2n 3u
wrdata clk_cold_low.txt v(clk_out)

alterparam vdd=1.32
reset
option temp=-40
tran 0.2n 3u
wrdata clk_cold_high.txt v(clk_out)

alterparam vdd=1.08
reset
option temp=105
tran 0.2n 3u
wrdata clk_hot_low.txt v(clk_out)

alterparam vdd=1.32
reset
option temp=105
tran 0.2n 3u
wrdata clk_hot_high.txt v(clk_out)
rusage time
.endc
.end
