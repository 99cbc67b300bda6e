* startup: V-to-I converter from the zero-current state, BIAS_READY time and regulation
.param code=16
.param vref_set={vref}
.param t_release=200n

* supply through the bond wire and the pad
vsup vsup 0 {vdd}
.include supply.sp

* stimulus drivers on their own supply
vdrv vdrv 0 {vdd}

* reference through its source impedance
vref vref_src 0 {vref_set}
rref vref_src vref 10k

* power-down, held through the operating point and released with a real edge
vpd pd_n 0 pwl(0 0 {t_release} 0 {t_release + 200p} {vdd})
xpd pd pd_n vdrv 0 sg13g2_inv_1

* both capacitors held, so the legs run into the dump
vrst rst_n 0 0
xrst rst rst_n vdrv 0 sg13g2_inv_1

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

xdut vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 rst rst ramp1 ramp2 vbp bias_ready vi_converter

* the real core on VBP, with both capacitors held in reset
xcore vdd 0 vref vbp pd ramp1 ramp2 rst rst cmp1 cmp2 osc_core

.include ../spice/vi_converter.spice
.include ../spice/osc_core.spice

.control
set num_threads=1
save v(vdd) v(pd) v(bias_ready) v(xdut.src)
let worst_ready = 0
let worst_vres = 300
foreach trim 0 31 16
  alterparam code = $trim
  reset
  tran 0.2n 1.3u
  let vhalf = 0.5 * v(vdd)[0]
  let t_pd = -1
  let t_ready = -1
  let vres = -1
  meas tran t_pd when v(pd) = vhalf fall = 1
  meas tran t_ready when v(bias_ready) = vhalf rise = 1
  meas tran vres find v(xdut.src) at = 1.2u
  let ready_ns = (t_ready - t_pd) * 1e9
  let vres_mv = vres * 1e3
  echo ready_code{$trim}_ns = $&ready_ns
  echo vres_code{$trim}_mv = $&vres_mv
  if ready_ns gt worst_ready
    let worst_ready = ready_ns
  end
  if abs(vres_mv - 300) gt abs(worst_vres - 300)
    let worst_vres = vres_mv
  end
end
echo ready_ns = $&worst_ready
echo vres_mv = $&worst_vres

* VREF at 0 V: the kick must not lift the current past the detector
alterparam code = 16
alterparam vref_set = 0
reset
tran 0.2n 2u
let vhalf = 0.5 * v(vdd)[0]
meas tran ready_peak max v(bias_ready) from = 250n to = 2u
let ready_vref0 = ready_peak gt vhalf
echo ready_vref0 = $&ready_vref0
rusage time
.endc
.end
