* model block run: core at one leg current, with the real mirror and bias
@includes@
.param i_source=@i_source@
.param t_ready=100n

* supply through the bond wire and the pad
vsup vsup 0 {vdd}
.include @root@/benches/supply.sp
vdrv vdrv 0 {vdd}

* reference through its source impedance
vref vref_src 0 {vref}
rref vref_src vref 10k

* running from the start, the latch released at t_ready
vpd pd_n 0 {vdd}
xpd pd pd_n vdrv 0 sg13g2_inv_1
vready ready_n 0 pwl(0 {vdd} {t_ready} {vdd} {t_ready + 200p} 0)
xready ready ready_n vdrv 0 sg13g2_inv_1

* The source device is a diode on the bench current, and VBP comes from
* bias_start on the replica leg as in the macro, so the comparators run at
* the tail current of the code
isource vp 0 {i_source}
xmirror vdd 0 vp pd rst1 rst2 vp ramp1 ramp2 repl pmos_mirror
xcvp vdd vp cap_cmim w=66u l=66u m=1
xstart vdd 0 pd vp repl vbp start_ready bias_start
xcore vdd 0 vref vbp pd ramp1 ramp2 rst1 rst2 cmp1 cmp2 osc_core
xlatch vdd 0 cmp1 cmp2 ready pd q qb rst1 rst2 sr_latch
xdriver vdd 0 q clk_out clock_driver
cload clk_out 0 100f

* wire loads as in the macro
cw_vp vp 0 20f
cw_repl repl 0 5f
cw_vbp vbp 0 30f
cw_rst1 rst1 0 10f
cw_rst2 rst2 0 10f
cw_q q 0 3f
cw_ready start_ready 0 5f

* The operating point of this deck failed at ss_cold with MOS dummies on the
* ramps (gmin and source stepping), so VP and VBP start from the converter's
* own operating point at code 16
.nodeset v(vp)=@v_vp@ v(vbp)=@v_vbp@

.csparam vdd_level={vdd}
.csparam vref_level={vref}

.control
set num_threads=1
save v(ramp1) v(ramp2) v(rst1) v(rst2)
tran 0.2n @t_stop@ 0 0.2n
let half = vdd_level / 2

* Each ramp from its release (RST falling) to VREF, then to the release of
* the other ramp, over three periods after two have settled. A failed meas
* keeps its old value, so each one is cleared first. No vector may take a
* node's name (ramp1), since it would replace that node's voltage.
let sum_ramp1 = 0
let sum_ramp2 = 0
let sum_delay1 = 0
let sum_delay2 = 0
let sum_start = 0
let found = 0
foreach cycle 3 4 5
  let release1 = -1
  let cross1 = -1
  let release2 = -1
  let cross2 = -1
  let next1 = -1
  meas tran release1 when v(rst1)=$&half fall=$cycle
  meas tran cross1 when v(ramp1)=$&vref_level rise=1 td=$&release1
  meas tran release2 when v(rst2)=$&half fall=1 td=$&cross1
  meas tran cross2 when v(ramp2)=$&vref_level rise=1 td=$&release2
  meas tran next1 when v(rst1)=$&half fall=1 td=$&cross2
  if (release1 > 0) & (cross1 > release1) & (release2 > cross1) & (cross2 > release2) & (next1 > cross2)
    let found = found + 1
    let length1 = cross1 - release1
    let length2 = cross2 - release2
    let sum_ramp1 = sum_ramp1 + length1
    let sum_ramp2 = sum_ramp2 + length2
    let sum_delay1 = sum_delay1 + release2 - cross1
    let sum_delay2 = sum_delay2 + next1 - cross2

    let settled1 = release1 + 3e-9
    meas tran start1 min v(ramp1) from=$&release1 to=$&settled1
    let sum_start = sum_start + start1
  end
end

if found = 3
  let t_ramp1 = sum_ramp1 / 3
  let t_ramp2 = sum_ramp2 / 3
  let t_delay1 = sum_delay1 / 3
  let t_delay2 = sum_delay2 / 3
  let v_start = sum_start / 3
  echo t_ramp1 = $&t_ramp1
  echo t_ramp2 = $&t_ramp2
  echo t_delay1 = $&t_delay1
  echo t_delay2 = $&t_delay2
  echo v_start = $&v_start
else
  echo cycles_found = $&found
end
.endc
.end
