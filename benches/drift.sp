* drift: whole macro at code 16, over the supply and temperature box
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
save v(clk_out) v(bias_ready)

* reference point, then the corners of the box
set supplies = ( 1.2 1.08 1.32 1.08 1.32 )
set temperatures = ( 27 -40 -40 105 105 )
set index = 1
foreach name ref cold_low cold_high hot_low hot_high
  alterparam vdd = $supplies[$index]
  reset

  * The temperature is set after reset, which would restore the deck's own
  option temp = $temperatures[$index]

  * Stops at BIAS_READY, at the window 0.6 us later and four or five periods on,
  * as in the osc bench
  let half = $supplies[$index] / 2
  delete all
  stop when v(bias_ready) > $&half
  tran 0.2n 4u 0 0.2n
  let half = $supplies[$index] / 2
  let t_ready = time[length(time) - 1]
  if t_ready < 3.9u
    let t_window = t_ready + 0.6u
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
  wrdata clk_{$name}.txt v(clk_out) v(bias_ready)

  let index_next = $index + 1
  set index = "$&index_next"
end
delete all
rusage time
.endc
.end
