* core_trip: trip point of each comparator in osc_core on a slow ramp, against VREF
.param t_release=50n iramp=0.165u

* supply through the bond wire and the pad
vsup vsup 0 {vdd}
.include supply.sp
vdrv vdrv 0 {vdd}

* tail bias as bias_start builds it
ibias vbp 0 10u
xbias1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xbias2 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1

* reference through its source impedance
vref vref_src 0 {vref}
rref vref_src vref 10k

* running, and the reset switches released through kit inverters
vpd pd_n 0 {vdd}
xpd pd pd_n vdrv 0 sg13g2_inv_1
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + 200p} {vdd})
xrst1 rst1 rst_n vdrv 0 sg13g2_inv_1
xrst2 rst2 rst_n vdrv 0 sg13g2_inv_1

* slow ramps, about 0.1 mV/ns on each timing capacitor
iramp1 vdd ramp1 {iramp}
iramp2 vdd ramp2 {iramp}

* block under test, each output loaded by a latch input
xcore vdd 0 vref vbp pd ramp1 ramp2 rst1 rst2 cmp1 cmp2 osc_core
xload1 cmp1_n cmp1 vdrv 0 sg13g2_inv_1
xload2 cmp2_n cmp2 vdrv 0 sg13g2_inv_1

.control
set num_threads=1
save v(ramp1) v(ramp2) v(cmp1) v(cmp2) v(vref) v(vdd)
tran 1n 3.6u

* A failed meas keeps the vector as it was, so each one starts at -1.
let t_from = 300n
let t1 = -1
let t2 = -1
let mid1 = v(cmp1) - v(vdd) / 2
let mid2 = v(cmp2) - v(vdd) / 2
meas tran t1 when mid1=0 rise=1 from=$&t_from
meas tran t2 when mid2=0 rise=1 from=$&t_from
let ramp_a = 0
let ramp_b = 0
meas tran ramp_a find v(ramp1) at=1u
meas tran ramp_b find v(ramp1) at=2u
let slope_mv_ns = (ramp_b - ramp_a) * 1e3 / 1000
echo slope_mv_ns = $&slope_mv_ns

if t1 > 0
  meas tran r1 find v(ramp1) at=$&t1
  meas tran v1 find v(vref) at=$&t1
  let trip1_mv = (r1 - v1) * 1e3
  echo trip1_mv = $&trip1_mv
else
  echo trip1_mv = failed
end
if t2 > 0
  meas tran r2 find v(ramp2) at=$&t2
  meas tran v2 find v(vref) at=$&t2
  let trip2_mv = (r2 - v2) * 1e3
  echo trip2_mv = $&trip2_mv
else
  echo trip2_mv = failed
end
rusage time
.endc
.end
