* core_recover: both capacitors start above VREF with the core running, and it must recover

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

* running from the start: bias-ready high and power-down low
vready ready_n 0 0
xready ready ready_n vdrv 0 sg13g2_inv_1
vpd pd_n 0 {vdd}
xpd pd pd_n vdrv 0 sg13g2_inv_1

* blocks
xmirror vdd 0 vp pd rst1 rst2 vp ramp1 ramp2 repl pmos_mirror
vrepl repl 0 0
xcore vdd 0 vref vbp pd ramp1 ramp2 rst1 rst2 cmp1 cmp2 osc_core
xlatch vdd 0 cmp1 cmp2 ready pd q qb rst1 rst2 sr_latch
xdriver vdd 0 q clk_out clock_driver
cload clk_out 0 100f

* both ramps held above VREF through the operating point, released at t = 0
.ic v(ramp1)=0.6 v(ramp2)=0.6


.control
set num_threads=1
save v(ramp1) v(ramp2) v(clk_out) v(vdd)
tran 0.2n 1u
meas tran both_high_v min v(ramp2) from=0 to=1n
echo start_ramp2_v = $&both_high_v
let clk_mid = v(clk_out) - v(vdd) / 2
meas tran t_a when clk_mid=0 rise=2
meas tran t_b when clk_mid=0 rise=6
let period_ns = (t_b - t_a) / 4 * 1e9
echo period_ns = $&period_ns
rusage time
.endc
.end
