* comparator: delay on the ramp, DC gain, offset, hysteresis and supply current
.param iramp=10.3u t_release=20n t_reset=85n

* supply and bias
vsup vsup 0 {vdd}
.include supply.sp
vdrv vdrv 0 {vdd}
ibias vbp 0 10u
xbias1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xbias2 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1

* threshold through the source impedance, with the core's 5 pF of decoupling
vref vref_src 0 {vref}
rref vref_src vref 10k
xcd1 vref 0 cap_cmim w=29u l=29u m=1
xcd2 vref 0 cap_cmim w=29u l=29u m=1
xcd3 vref 0 cap_cmim w=29u l=29u m=1
xcd4 vref 0 cap_cmim w=29u l=29u m=1

* ramp as in the core: leg current into the timing capacitor units
iramp vdd inp {iramp}
xct1 inp 0 cap_cmim w=16u l=16u m=1
xct2 inp 0 cap_cmim w=16u l=16u m=1
xct3 inp 0 cap_cmim w=16u l=16u m=1
xct4 inp 0 cap_cmim w=16u l=16u m=1

* reset switch, released at t_release and closed again after the decision
* The DC value holds the switch open in the DC sweeps, while the transient
* starts from the PWL with the switch closed.
vrst rst_n 0 dc {vdd} pwl(0 0 {t_release} 0 {t_release + 200p} {vdd} {t_reset} {vdd} {t_reset + 200p} 0)
xrst rst rst_n vdrv 0 sg13g2_inv_1
xsw inp rst 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* voltage drive for the DC sweeps, open during the transient
vsweep sweep 0 0
rsweep sweep inp 1e12

* device under test on its own supply branch, loaded by the latch input
vpd pd 0 0
vdut vdd vdd_dut 0
xdut vdd_dut 0 inp vref vbp pd out comparator
xload vdd 0 out 0 vdd 0 q qb rst1 rst2 sr_latch

* osc_core is the listed cell now, so the comparator's own netlist is read from the build.
.include ../build/netlist/comparator_subckt.spice

.control
set num_threads=1
save v(inp) v(out) v(vref) v(vdd) v(rst) v(xdut.a) v(xdut.b) i(vdut)

* ramp from the reset switch
* A failed meas keeps the vector as it was, so each one starts at -1.
tran 20p 100n
let t_start = -1
let t_low = -1
let t_high = -1
let t_cross = -1
let t_out = -1
let rst_mid = v(rst) - v(vdd) / 2
meas tran t_start when rst_mid=0 fall=1
meas tran t_low when v(inp)=0.1 rise=1
meas tran t_high when v(inp)=0.25 rise=1
meas tran t_cross when v(inp)=v(vref) rise=1
let out_mid = v(out) - v(vdd) / 2
meas tran t_out when out_mid=0 rise=1

if (t_low > 0) & (t_high > t_low)
  let slope_mv_ns = 0.15 / (t_high - t_low) * 1e-6
  echo slope_mv_ns = $&slope_mv_ns
else
  echo slope_mv_ns = failed
end
if (t_cross > 0) & (t_out > t_cross)
  let delay_ns = (t_out - t_cross) * 1e9
  echo delay_ns = $&delay_ns
else
  echo delay_ns = failed
end

* supply current on the ramp, from 5 ns after the release to the crossing
if (t_start > 0) & (t_cross > t_start + 5n)
  let t_from = t_start + 5n
  meas tran i_dut avg i(vdut) from=$&t_from to=$&t_cross
  let current_ua = i_dut * 1e6
  echo current_ua = $&current_ua
else
  echo current_ua = failed
end

* slow sweep up
alter iramp dc = 0
alter rsweep = 100
dc vsweep 0.29 0.31 10u
let out_mid = v(out) - v(vdd) / 2
let ab = v(xdut.a) - v(xdut.b)
let gain = abs(deriv(ab))
let v_up = -1
let v_ab = -1
let v_ref_dc = -1
meas dc gain_vv max gain
meas dc v_up find v(inp) when out_mid=0 rise=1
meas dc v_ab find v(inp) when ab=0 rise=1
meas dc v_ref_dc find v(vref) at=0.3
echo gain_vv = $&gain_vv
if (v_up > 0) & (v_ab > 0) & (v_ref_dc > 0)
  let offset_mv = (v_up - v_ref_dc) * 1e3
  let preamp_offset_mv = (v_ab - v_ref_dc) * 1e3
  echo offset_mv = $&offset_mv
  echo preamp_offset_mv = $&preamp_offset_mv
else
  echo offset_mv = failed
  echo preamp_offset_mv = failed
end

* slow sweep down
set up_plot = $curplot
dc vsweep 0.31 0.29 -10u
let out_mid = v(out) - v(vdd) / 2
let v_down = -1
meas dc v_down find v(inp) when out_mid=0 fall=1
set down_plot = $curplot
setplot $up_plot
let v_down = {$down_plot}.v_down
if (v_up > 0) & (v_down > 0)
  let hysteresis_mv = (v_up - v_down) * 1e3
  echo hysteresis_mv = $&hysteresis_mv
else
  echo hysteresis_mv = failed
end
.endc
.end
