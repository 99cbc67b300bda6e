wake_osc wake-up with the sequencer: PD release to CLK_VALID, first valid period, PD pulse while running, loss of VREF

* A 1 Tohm shunt on every node. Without it the ff_hot run stops with
* 'timestep too small'.
.option rshunt=1e12

.param code=16

* Sequencer and stimulus in one Icarus run. The stimulus releases PD at 200 ns,
* gives a 20 ns PD pulse seven periods after CLK_VALID and removes VREF two
* periods after CLK_VALID returns. The bridges switch at VDD/2 and sit on the
* macro's supply.
ainputs [%vd(clk_out 0) %vd(bias_ready 0) %vd(pd 0)] [clk_d ready_d pd_d] bench_in
.model bench_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
abench [clk_d ready_d pd_d] [valid_d pd_n_d vref_on_d] bench_rtl
.model bench_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_run_bench.vvp"] delay=120p)
avalid [valid_d] [%vd(clk_valid 0)] valid_driver
.model valid_driver dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2f t_rise=80p t_fall=80p)

* PD through the fixture's kit inverter, VREF through its 10 kohm
apd [pd_n_d] [%vd(pd_n 0)] pd_driver
.model pd_driver dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
avref [vref_on_d] [%vd(vref_src 0)] vref_switch
.model vref_switch dac_bridge (out_low=0 out_high={vref} t_rise=20n t_fall=20n)

vsup vsup 0 {vdd}

.include fixture.sp

.csparam vdd_level={vdd}
.csparam vref_level={vref}

.control
save v(pd) v(bias_ready) v(clk_out) v(clk_valid) v(vref_src) v(xdut.xvi.src)

* XSPICE devices force trtol to 1, which doubles the run time. We set it back
* to the default that the analog-only benches use. A maximum step of 0.5 ns
* or more ends in 'timestep too small' at a comparator decision.
* The stop time covers ss, 1.08 V, 105 C, where CLK_VALID is read after the
* loss of VREF at 6.2 us.
set xtrtol=7
let t_stop = 6.4e-6
tran 0.1n 6.4u 0 0.25n

let half = vdd_level / 2
let vref_half = vref_level / 2
let vref_edge = vref_level * 0.99

* Edges of the wake-up
* A failed meas leaves the vector as it was, so each one starts at -1.
let t_release = -1
let t_ready = -1
let t_first = -1
let t_valid = -1
meas tran t_release when v(pd)=$&half fall=1
meas tran t_ready when v(bias_ready)=$&half rise=1
meas tran t_first when v(clk_out)=$&half rise=1
meas tran t_valid when v(clk_valid)=$&half rise=1

* Periods after CLK_VALID
let t_valid_from = t_valid
if t_valid < 0
  let t_valid_from = 0
end
let t_rise1 = -1
let t_rise2 = -1
let t_rise3 = -1
let t_rise6 = -1
meas tran t_rise1 when v(clk_out)=$&half rise=1 td=$&t_valid_from
meas tran t_rise2 when v(clk_out)=$&half rise=2 td=$&t_valid_from
meas tran t_rise3 when v(clk_out)=$&half rise=3 td=$&t_valid_from
meas tran t_rise6 when v(clk_out)=$&half rise=6 td=$&t_valid_from

* PD pulse while running
let t_pulse_start = -1
let t_pulse_end = -1
meas tran t_pulse_start when v(pd)=$&half rise=1
meas tran t_pulse_end when v(pd)=$&half fall=2
let t_pulse_from = t_pulse_end
if t_pulse_end < 0
  let t_pulse_from = t_stop
end
let t_valid_again = -1
let t_ready_again = -1
meas tran t_valid_again when v(clk_valid)=$&half rise=1 td=$&t_pulse_from
meas tran t_ready_again when v(bias_ready)=$&half rise=1 td=$&t_pulse_from

* Loss of VREF
let t_loss = -1
let t_vref_lost = -1
meas tran t_loss when v(vref_src)=$&vref_edge fall=1
meas tran t_vref_lost when v(vref_src)=$&vref_half fall=1
let t_loss_from = t_loss
if t_loss < 0
  let t_loss_from = t_stop
end
let t_ready_lost = -1
let t_cleared = -1
meas tran t_ready_lost when v(bias_ready)=$&half fall=1 td=$&t_loss_from
meas tran t_cleared when v(clk_valid)=$&half fall=1 td=$&t_loss_from

* CLK_VALID is read 1.4 us after the loss starts. At ss, 1.08 V, 105 C it
* clears about 1.0 us after the loss.
let v_cleared = -1
let t_check = t_loss + 1.4e-6
if (t_loss > 0) & (t_check < t_stop)
  meas tran v_cleared find v(clk_valid) at=$&t_check
end

* Figures
if (t_release > 0) & (t_valid > t_release)
  let valid_us = (t_valid - t_release) * 1e6
  echo valid_us = $&valid_us
else
  echo valid_us = failed
end

let settled = -1
if (t_valid > 0) & (t_rise1 > 0) & (t_rise2 > 0) & (t_rise3 > 0) & (t_rise6 > 0)
  let settled = (t_rise6 - t_rise3) / 3
  let first_period_error_pct = abs(t_rise2 - t_rise1 - settled) / settled * 100
  echo first_period_error_pct = $&first_period_error_pct
else
  echo first_period_error_pct = failed
end

if (settled > 0) & (t_ready > 0) & (t_first > 0)
  let first_rise_periods = (t_first - t_ready) / settled
  echo first_rise_periods = $&first_rise_periods
else
  echo first_rise_periods = failed
end

* The pulse must come after the window and CLK_VALID must return before the loss
let run_pulse_ok = (t_rise6 gt 0) & (t_pulse_start gt t_rise6) & (t_pulse_end gt t_pulse_start)
if run_pulse_ok
  let run_pulse_ns = (t_pulse_end - t_pulse_start) * 1e9
  echo run_pulse_ns = $&run_pulse_ns
else
  echo run_pulse_ns = failed
end

if run_pulse_ok & (t_valid_again > t_pulse_end)
  let valid_us_run_pulse = (t_valid_again - t_pulse_end) * 1e6
  echo valid_us_run_pulse = $&valid_us_run_pulse
else
  echo valid_us_run_pulse = failed
end

* BIAS_READY rises between the end of the pulse and the loss of VREF, counted
* on the samples because a meas that finds no edge counts as a failed run
if run_pulse_ok & (t_loss > t_pulse_end)
  let ready_high = v(bias_ready) gt half
  let samples = length(ready_high)
  let ready_up = ready_high[1,samples-1] gt ready_high[0,samples-2]
  let sample_time = time[1,samples-1]
  let in_window = (sample_time gt t_pulse_end) & (sample_time lt t_loss)
  let ready_rises_run_pulse = floor(mean(ready_up & in_window) * (samples - 1) + 0.5)
  echo ready_rises_run_pulse = $&ready_rises_run_pulse
else
  echo ready_rises_run_pulse = failed
end

let src_at_ready = -1
if run_pulse_ok & (t_ready_again > t_pulse_end)
  meas tran src_at_ready find v(xdut.xvi.src) at=$&t_ready_again
end
if src_at_ready > -1
  let src_ratio_run_pulse = src_at_ready / vref_level
  echo src_ratio_run_pulse = $&src_ratio_run_pulse
else
  echo src_ratio_run_pulse = failed
end

* CLK_VALID is high when the pulse starts and falls with PD, so it is read
* from the end of the pulse
let valid_peak = -1
if run_pulse_ok & (t_ready_again > t_pulse_end)
  meas tran valid_peak max v(clk_valid) from=$&t_pulse_end to=$&t_ready_again
end
if valid_peak > -1
  let valid_peak_run_pulse = valid_peak / vdd_level
  echo valid_peak_run_pulse = $&valid_peak_run_pulse
else
  echo valid_peak_run_pulse = failed
end

* CLK_VALID must have been high, and BIAS_READY must fall with it
if (t_valid_again > 0) & (t_loss > t_valid_again) & (t_ready_lost > 0) & (v_cleared > -1)
  let valid_after_vref_loss = v_cleared / vdd_level
  echo valid_after_vref_loss = $&valid_after_vref_loss
else
  echo valid_after_vref_loss = failed
end

if (t_valid_again > 0) & (t_vref_lost > 0) & (t_ready_lost > 0) & (t_cleared > 0)
  let vref_loss_clear_ns = (t_cleared - t_vref_lost) * 1e9
  echo vref_loss_clear_ns = $&vref_loss_clear_ns
else
  echo vref_loss_clear_ns = failed
end

let loss_at_us = t_vref_lost * 1e6
echo loss_at_us = $&loss_at_us

* Waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(pd) v(bias_ready) v(clk_out) v(clk_valid)
rusage time
.endc

.end
