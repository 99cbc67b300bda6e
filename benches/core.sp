* core: comparator pair, timing capacitors, latch and mirror legs, ramp start voltage
.param t_ready=100n

* supply through the bond wire and the pad
vsup vsup 0 {vdd}
.include supply.sp
vdrv vdrv 0 {vdd}

* bias lines as bias_start and the loop would set them
ibias vbp 0 10u
xbias1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xbias2 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
isource vp 0 10u

* reference through its source impedance
vref vref_src 0 {vref}
rref vref_src vref 10k

* bias-ready and power-down through kit inverters
vready ready_n 0 pwl(0 {vdd} {t_ready} {vdd} {t_ready + 200p} 0)
xready ready ready_n vdrv 0 sg13g2_inv_1
vpd pd_n 0 {vdd}
xpd pd pd_n vdrv 0 sg13g2_inv_1

* blocks: the source device is a diode here, so the legs copy the bench current
xmirror vdd 0 vp pd rst1 rst2 vp ramp1 ramp2 repl pmos_mirror
vrepl repl 0 0
xcore vdd 0 vref vbp pd ramp1 ramp2 rst1 rst2 cmp1 cmp2 osc_core
xlatch vdd 0 cmp1 cmp2 ready pd q qb rst1 rst2 sr_latch
xdriver vdd 0 q clk_out clock_driver
cload clk_out 0 100f


.control
set num_threads=1
save v(ramp1) v(ramp2) v(rst1) v(clk_out) v(vdd)
tran 0.2n 1.2u
let rst_mid = v(rst1) - v(vdd) / 2
meas tran t_start when rst_mid=0 fall=4
let t_settled = t_start + 3e-9
meas tran ramp_start_v min v(ramp1) from=$&t_start to=$&t_settled
let ramp_start_mv = ramp_start_v * 1e3
echo ramp_start_mv = $&ramp_start_mv
meas tran ramp_low_v min v(ramp1) from=600n to=1.2u
let ramp_low_mv = ramp_low_v * 1e3
echo ramp_low_mv = $&ramp_low_mv
let clk_mid = v(clk_out) - v(vdd) / 2
meas tran t_a when clk_mid=0 rise=3
meas tran t_b when clk_mid=0 rise=8
let period_ns = (t_b - t_a) / 5 * 1e9
echo period_ns = $&period_ns
rusage time
.endc
.end
