* vi_loop: V-to-I loop gain and phase margin at codes 0, 16 and 31
.param code=16

* supply through the bond wire and the pad
vsup vsup 0 {vdd}
.include supply.sp

* stimulus drivers on their own supply
vdrv vdrv 0 {vdd}

* reference through its source impedance
vref vref_src 0 {vref}
rref vref_src vref 10k

* running, both capacitors held
vpd pd_n 0 {vdd}
xpd pd pd_n vdrv 0 sg13g2_inv_1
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

* The converter as in spice/vi_converter.spice (same cells, compensation and wire loads), with
* the loop opened between the OTA output and VP. vinj and iinj inject voltage and current at
* the break (Middlebrook), which keeps the OTA loaded by VP and needs no large L or C.
xota vdd 0 src vref vp_ota vbp ota
vinj vp_ota vp dc 0 ac 0
iinj 0 vp dc 0 ac 0
xmirror vdd 0 vp pd rst rst src ramp1 ramp2 repl pmos_mirror
xres src 0 trim0 trim1 trim2 trim3 trim4 trim_resistor
xstart vdd 0 pd vp repl vbp bias_ready bias_start
xcvp vdd vp cap_cmim w=66u l=66u m=1
cw_vp vp 0 20f
cw_src src 0 10f
cw_repl repl 0 5f
cw_vbp vbp 0 10f

* the real core on VBP, with both capacitors held in reset
xcore vdd 0 vref vbp pd ramp1 ramp2 rst rst cmp1 cmp2 osc_core

.include ../spice/osc_core.spice

.control
set num_threads=1
save v(vp) v(src) i(vinj)
let worst_pm = 180
let worst_gain = 200
foreach trim 0 16 31
  alterparam code = $trim
  reset

  * voltage injection
  alter @iinj[acmag] = 0
  alter @vinj[acmag] = 1
  ac dec 40 10 1g
  let v_vp = v(vp)
  set vplot = $curplot

  * current injection
  alter @iinj[acmag] = 1
  alter @vinj[acmag] = 0
  ac dec 40 10 1g

  * loop gain from both runs: T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -({$vplot}.v_vp + 1) / {$vplot}.v_vp
  let ti = -i(vinj) / (i(vinj) + 1)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 * cph(loop) / pi
  let f_cross = -1
  let deg_cross = -1
  let gain_db = -1
  meas ac f_cross when loop_db = 0
  meas ac deg_cross find loop_deg at = f_cross
  meas ac gain_db find loop_db at = 10
  let pm = 180 + deg_cross
  let ugb_mhz = f_cross / 1e6
  echo pm_code{$trim} = $&pm
  echo gain_code{$trim}_db = $&gain_db
  echo ugb_code{$trim}_mhz = $&ugb_mhz
  if pm lt worst_pm
    let worst_pm = pm
  end
  if gain_db lt worst_gain
    let worst_gain = gain_db
  end
end
echo phase_margin_deg = $&worst_pm
echo loop_gain_db = $&worst_gain
rusage time
.endc
.end
