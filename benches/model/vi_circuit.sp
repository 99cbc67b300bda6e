* V-to-I converter at code 16 with its legs held at half of VREF, for the model block runs
.param code=16

* supply, with the bond wire and pad from benches/supply.sp in the deck
vsup vsup 0 {vdd}
vdrv vdrv 0 {vdd}

* reference through its source impedance
vref vref_src 0 {vref}
rref vref_src vref 10k

* running, both legs into their ramps
vpd pd_n 0 {vdd}
xpd pd pd_n vdrv 0 sg13g2_inv_1
vrst rst_n 0 {vdd}
xrst rst rst_n vdrv 0 sg13g2_inv_1
vleg1 leg1 0 {vref / 2}
vleg2 leg2 0 {vref / 2}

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

* The converter as in spice/vi_converter.spice, with an ammeter at the
* resistor top and the loop broken at VP for the loop gain as in the
* vi_loop bench
xota vdd 0 src vref vp_ota vbp ota
vinj vp_ota vp dc 0 ac 0
iinj 0 vp dc 0 ac 0
xmirror vdd 0 vp pd rst rst src leg1 leg2 repl pmos_mirror
vres src src_res 0
xres src_res 0 trim0 trim1 trim2 trim3 trim4 trim_resistor
xstart vdd 0 pd vp repl vbp bias_ready bias_start
xcvp vdd vp cap_cmim w=66u l=66u m=1
cw_vp vp 0 20f
cw_src src 0 10f
cw_repl repl 0 5f
cw_vbp vbp 0 30f
