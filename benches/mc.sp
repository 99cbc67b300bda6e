* mc: whole macro at code 16 under mismatch, frequency and duty cycle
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
save v(clk_out) v(bias_ready)
let half = vdd_level / 2

* As in the osc bench, but the run ends four or five periods into the window.
* Periods differ by under 0.01 % within a settled run, so these give the
* mean within 0.002 % in three quarters of the run time.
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
  let t_end = t_window + 2.75 * two_periods
  delete all
  stop when time > $&t_end
  resume
end

wrdata clk.txt v(clk_out) v(bias_ready)
rusage time
.endc
.end
