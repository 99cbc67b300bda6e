wake_osc wake-up with the sequencer and a PD pulse while the sequencer counts

* A 1 Tohm shunt on every node. Without it the ff_hot run stops with
* 'timestep too small'.
.option rshunt=1e12

.param code=16

* Sequencer and stimulus in one Icarus run. The stimulus releases PD at 200 ns
* and gives a 20 ns PD pulse on the third CLK_OUT rise after BIAS_READY, when
* the sequencer has started to count.
ainputs [%vd(clk_out 0) %vd(bias_ready 0) %vd(pd 0)] [clk_d ready_d pd_d] bench_in
.model bench_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
abench [clk_d ready_d pd_d] [valid_d pd_n_d] bench_rtl
.model bench_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_mid_bench.vvp"] delay=120p)
avalid [valid_d] [%vd(clk_valid 0)] valid_driver
.model valid_driver dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2f t_rise=80p t_fall=80p)

* PD through the fixture's kit inverter
apd [pd_n_d] [%vd(pd_n 0)] pd_driver
.model pd_driver dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

vsup vsup 0 {vdd}
vref vref_src 0 {vref}

.include fixture.sp

.csparam vdd_level={vdd}
.csparam vref_level={vref}

.control
save v(pd) v(bias_ready) v(clk_valid) v(xdut.xvi.src)

* trtol as in the wake bench
* The stop time covers ss, 1.08 V, 105 C, where CLK_VALID comes near 2.8 us.
set xtrtol=7
let t_stop = 3.3e-6
tran 0.1n 3.3u 0 0.25n

let half = vdd_level / 2

* A failed meas leaves the vector as it was, so each one starts at -1.
let t_ready = -1
let t_pulse_start = -1
let t_pulse_end = -1
let t_valid_early = -1
meas tran t_ready when v(bias_ready)=$&half rise=1
meas tran t_pulse_start when v(pd)=$&half rise=1
meas tran t_pulse_end when v(pd)=$&half fall=2
meas tran t_valid_early when v(clk_valid)=$&half rise=1

* The pulse must come after BIAS_READY and before CLK_VALID
let pulse_ok = (t_ready gt 0) & (t_pulse_start gt t_ready) & (t_pulse_end gt t_pulse_start) & ((t_valid_early lt 0) | (t_valid_early gt t_pulse_end))
let t_pulse_from = t_pulse_end
if pulse_ok = 0
  let t_pulse_from = t_stop
end
let t_valid_again = -1
let t_ready_again = -1
meas tran t_valid_again when v(clk_valid)=$&half rise=1 td=$&t_pulse_from
meas tran t_ready_again when v(bias_ready)=$&half rise=1 td=$&t_pulse_from

* Figures
if pulse_ok
  let wake_pulse_ns = (t_pulse_end - t_pulse_start) * 1e9
  echo wake_pulse_ns = $&wake_pulse_ns
else
  echo wake_pulse_ns = failed
end

if pulse_ok & (t_valid_again > t_pulse_end)
  let valid_us_wake_pulse = (t_valid_again - t_pulse_end) * 1e6
  echo valid_us_wake_pulse = $&valid_us_wake_pulse
else
  echo valid_us_wake_pulse = failed
end

* BIAS_READY rises from the end of the pulse to the end of the run, counted
* on the samples because a meas that finds no edge counts as a failed run
if pulse_ok
  let ready_high = v(bias_ready) gt half
  let samples = length(ready_high)
  let ready_up = ready_high[1,samples-1] gt ready_high[0,samples-2]
  let in_window = time[1,samples-1] gt t_pulse_end
  let ready_rises_wake_pulse = floor(mean(ready_up & in_window) * (samples - 1) + 0.5)
  echo ready_rises_wake_pulse = $&ready_rises_wake_pulse
else
  echo ready_rises_wake_pulse = failed
end

let src_at_ready = -1
if pulse_ok & (t_ready_again > t_pulse_end)
  meas tran src_at_ready find v(xdut.xvi.src) at=$&t_ready_again
end
if src_at_ready > -1
  let src_ratio_wake_pulse = src_at_ready / vref_level
  echo src_ratio_wake_pulse = $&src_ratio_wake_pulse
else
  echo src_ratio_wake_pulse = failed
end

let valid_peak = -1
if pulse_ok & (t_ready_again > t_pulse_end)
  meas tran valid_peak max v(clk_valid) from=$&t_pulse_start to=$&t_ready_again
end
if valid_peak > -1
  let valid_peak_wake_pulse = valid_peak / vdd_level
  echo valid_peak_wake_pulse = $&valid_peak_wake_pulse
else
  echo valid_peak_wake_pulse = failed
end

rusage time
.endc

.end
