* osc: whole macro at code 16, frequency, duty cycle and supply current
.param code=16
.param t_release=100n

vsup vsup 0 {vdd}
vref vref_src 0 {vref}

* power-down, released after the operating point
vpd pd_n 0 pwl(0 0 {t_release} 0 {t_release + 200p} {vdd})

.include fixture.sp

.csparam vdd_level={vdd}
.csparam release_at={t_release}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(bias_ready) v(xdut.ramp1) i(vsup)
let half = vdd_level / 2

* The run ends about ten periods into the window, which opens 0.6 us after
* BIAS_READY. Both differ by corner and sample, so the run stops at
* BIAS_READY, again when the window opens, and once more after an estimate of
* ten periods taken from two periods in the 0.4 us before the window.
stop when v(bias_ready) > $&half
tran 0.2n 4u 0 0.2n
let t_ready = time[length(time) - 1]
let t_window = t_ready + 0.6u
let t_end = t_window
if t_ready < 3.9u
  let ready_ns = (t_ready - release_at) * 1e9
  echo ready_ns = $&ready_ns
  delete all
  stop when time > $&t_window
  resume

  let t_estimate = t_window - 0.4u
  let two_periods = 250n
  meas tran two_periods trig v(clk_out) val=$&half td=$&t_estimate rise=1 targ v(clk_out) val=$&half td=$&t_estimate rise=3
  let t_end = t_window + 5.25 * two_periods
  delete all
  stop when time > $&t_end
  resume
end

* Current and ramp start over the window
meas tran idd avg i(vsup) from=$&t_window to=$&t_end
let idd_ua = -idd * 1e6
echo idd_ua = $&idd_ua
meas tran ramp_start_v min v(xdut.ramp1) from=$&t_window to=$&t_end
let ramp_start_mv = ramp_start_v * 1e3
echo ramp_start_mv = $&ramp_start_mv
wrdata clk.txt v(clk_out) v(bias_ready)
rusage time
.endc
.end
