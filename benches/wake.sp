wake_osc wake-up with the sequencer: PD release to CLK_VALID, first valid period, loss of VREF

.include ../spice/wake_sequencer_cosim.spice

* A 1 Tohm shunt on every node. Without it the ff_hot run stops with
* 'timestep too small'.
.option rshunt=1e12

* PD release and VREF loss
.param code=16
.param t_release=200n t_loss=2.6u t_check=4u

vsup vsup 0 {vdd}
vref vref_src 0 pwl(0 {vref} {t_loss} {vref} {t_loss+20n} 0)
vpd pd_n 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})

.include fixture.sp

* sequencer on the macro's supply
xsequencer vdd 0 clk_out bias_ready pd clk_valid wake_sequencer_cosim

.csparam vdd_level={vdd}
.csparam vref_level={vref}
.csparam loss_at={t_loss}
.csparam check_at={t_check}

.control
save v(pd) v(bias_ready) v(clk_out) v(clk_valid) v(vref_src)

* XSPICE devices force trtol to 1, which doubles the run time. We set it back
* to the default that the analog-only benches use. A maximum step of 0.5 ns
* or more ends in 'timestep too small' at a comparator decision.
set xtrtol=7
tran 0.1n 4.05u 0 0.25n

let half = vdd_level / 2
let vref_half = vref_level / 2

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

* Loss of VREF
let t_vref_lost = -1
let t_ready_lost = -1
let t_cleared = -1
let v_cleared = -1
meas tran t_vref_lost when v(vref_src)=$&vref_half fall=1
meas tran t_ready_lost when v(bias_ready)=$&half fall=1 td=$&loss_at
meas tran t_cleared when v(clk_valid)=$&half fall=1 td=$&loss_at
meas tran v_cleared find v(clk_valid) at=$&check_at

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

* CLK_VALID must have been high, and BIAS_READY must fall with it
if (t_valid > 0) & (t_valid < loss_at) & (t_ready_lost > 0) & (v_cleared > -1)
  let valid_after_vref_loss = v_cleared / vdd_level
  echo valid_after_vref_loss = $&valid_after_vref_loss
else
  echo valid_after_vref_loss = failed
end

if (t_valid > 0) & (t_vref_lost > 0) & (t_ready_lost > 0) & (t_cleared > 0)
  let vref_loss_clear_ns = (t_cleared - t_vref_lost) * 1e9
  echo vref_loss_clear_ns = $&vref_loss_clear_ns
else
  echo vref_loss_clear_ns = failed
end
.endc

.end
