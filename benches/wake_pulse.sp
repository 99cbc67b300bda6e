wake_osc PD pulse of 120 ns while running: end of the pulse to CLK_VALID and the first valid period

* A 1 Tohm shunt on every node, as in the wake bench
.option rshunt=1e12

.param code=16

* Sequencer and stimulus in one Icarus run. The stimulus releases PD at 200 ns
* and gives a 120 ns PD pulse two periods after CLK_VALID, long enough for the
* V-to-I loop to lose its current.
ainputs [%vd(clk_out 0) %vd(bias_ready 0) %vd(pd 0)] [clk_d ready_d pd_d] bench_in
.model bench_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
abench [clk_d ready_d pd_d] [valid_d pd_n_d] bench_rtl
.model bench_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_pulse_bench.vvp"] delay=120p)
avalid [valid_d] [%vd(clk_valid 0)] valid_driver
.model valid_driver dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2f t_rise=80p t_fall=80p)

* PD through the fixture's kit inverter
apd [pd_n_d] [%vd(pd_n 0)] pd_driver
.model pd_driver dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

vsup vsup 0 {vdd}
vref vref_src 0 {vref}

.include fixture.sp

.csparam vdd_level={vdd}

.control
save v(pd) v(clk_out) v(clk_valid)

* trtol as in the wake bench
* The stop time covers ss, 1.08 V, 105 C with CLK_VALID up to 2.7 us after
* the pulse and six periods after it.
set xtrtol=7
let t_stop = 5.8e-6
tran 0.1n 5.8u 0 0.25n

let half = vdd_level / 2

* A failed meas leaves the vector as it was, so each one starts at -1.
let t_valid = -1
let t_pulse_start = -1
let t_pulse_end = -1
meas tran t_valid when v(clk_valid)=$&half rise=1
meas tran t_pulse_start when v(pd)=$&half rise=1
meas tran t_pulse_end when v(pd)=$&half fall=2

* The pulse must come while CLK_VALID is high
let pulse_ok = (t_valid gt 0) & (t_pulse_start gt t_valid) & (t_pulse_end gt t_pulse_start)
let t_pulse_from = t_pulse_end
if pulse_ok = 0
  let t_pulse_from = t_stop
end
let t_valid_again = -1
meas tran t_valid_again when v(clk_valid)=$&half rise=1 td=$&t_pulse_from

* Periods after CLK_VALID returns
let t_valid_from = t_valid_again
if t_valid_again < 0
  let t_valid_from = t_stop
end
let t_rise1 = -1
let t_rise2 = -1
let t_rise3 = -1
let t_rise6 = -1
meas tran t_rise1 when v(clk_out)=$&half rise=1 td=$&t_valid_from
meas tran t_rise2 when v(clk_out)=$&half rise=2 td=$&t_valid_from
meas tran t_rise3 when v(clk_out)=$&half rise=3 td=$&t_valid_from
meas tran t_rise6 when v(clk_out)=$&half rise=6 td=$&t_valid_from

* Figures
if pulse_ok
  let long_pulse_ns = (t_pulse_end - t_pulse_start) * 1e9
  echo long_pulse_ns = $&long_pulse_ns
else
  echo long_pulse_ns = failed
end

if pulse_ok & (t_valid_again > t_pulse_end)
  let valid_us_long_pulse = (t_valid_again - t_pulse_end) * 1e6
  echo valid_us_long_pulse = $&valid_us_long_pulse
else
  echo valid_us_long_pulse = failed
end

if pulse_ok & (t_valid_again > t_pulse_end) & (t_rise1 > 0) & (t_rise2 > 0) & (t_rise3 > 0) & (t_rise6 > 0)
  let settled = (t_rise6 - t_rise3) / 3
  let first_period_error_pct_long_pulse = abs(t_rise2 - t_rise1 - settled) / settled * 100
  echo first_period_error_pct_long_pulse = $&first_period_error_pct_long_pulse
else
  echo first_period_error_pct_long_pulse = failed
end

rusage time
.endc

.end
