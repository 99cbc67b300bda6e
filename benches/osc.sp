* osc: whole macro at code 16, frequency, duty cycle and supply current
.param code=16
.param t_release=100n

vsup vsup 0 {vdd}
vref vref_src 0 {vref}

* power-down, released after the operating point
vpd pd_n 0 pwl(0 0 {t_release} 0 {t_release + 200p} {vdd})

.include fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(bias_ready) v(xdut.ramp1) i(vsup)
tran 0.2n 3u
meas tran t_ready when v(bias_ready)=0.6 rise=1
let ready_ns = (t_ready - 100e-9) * 1e9
echo ready_ns = $&ready_ns
meas tran idd avg i(vsup) from=1.8u to=3u
let idd_ua = -idd * 1e6
echo idd_ua = $&idd_ua
meas tran ramp_start_v min v(xdut.ramp1) from=1.8u to=3u
let ramp_start_mv = ramp_start_v * 1e3
echo ramp_start_mv = $&ramp_start_mv
wrdata clk.txt v(clk_out)
rusage time
.endc
.end
