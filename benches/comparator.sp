* comparator: delay on the ramp, DC gain, offset and hysteresis
.param slope=6.5e6

* supply and bias
vsup vsup 0 {vdd}
rsup vsup vdd_r 1
lsup vdd_r vdd 1n
ibias vbp 0 10u
xbias1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xbias2 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1

* threshold through the source impedance, with the core's decoupling
vref vref_src 0 {vref}
rref vref_src vref 10k
xcdec vref 0 cap_cmim w=41u l=41u m=1

* ramp into the input, 6.5 mV/ns from 0 V, then reset
vramp ramp_src 0 pwl(0 0 20n 0 {20n + 0.36/slope} 0.36 {21n + 0.36/slope} 0)
rramp ramp_src inp 100

* device under test, loaded by the latch input and a timing capacitor
vpd pd 0 0
xdut vdd 0 inp vref vbp pd out comparator
xload vdd 0 out 0 vdd 0 q qb rst1 rst2 sr_latch
xct inp 0 cap_cmim w=32u l=32u m=1

.control
set num_threads=1
save v(inp) v(out) v(vref) v(vdd) v(xdut.a) v(xdut.b)

* delay at the design slope
tran 20p 100n
meas tran t_cross when v(inp)=v(vref) rise=1
let out_mid = v(out) - v(vdd) / 2
meas tran t_out when out_mid=0 rise=1
let delay_ns = (t_out - t_cross) * 1e9
echo delay_ns = $&delay_ns

* DC gain and threshold, slow sweep up
alter vramp dc = 0
dc vramp 0.29 0.31 20u
let gain = abs(deriv(v(xdut.a) - v(xdut.b)))
meas dc gain_vv max gain
let out_mid = v(out) - v(vdd) / 2
meas dc v_up find v(inp) when out_mid=0 rise=1
meas dc v_ref_dc find v(vref) at=0.3
let ab = v(xdut.a) - v(xdut.b)
meas dc v_ab find v(inp) when ab=0 rise=1
let offset_mv = (v_up - v_ref_dc) * 1e3
let preamp_offset_mv = (v_ab - v_ref_dc) * 1e3
echo preamp_offset_mv = $&preamp_offset_mv
echo gain_vv = $&gain_vv
echo offset_mv = $&offset_mv
.endc
.end
