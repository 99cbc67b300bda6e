* supply_ramp: supply from 0 V in 1 us with PD held low, BIAS_READY and CLK_OUT before the bias exists
.param code=16
.param t_ramp=1u

vsup vsup 0 pwl(0 0 {t_ramp} {vdd})
vref vref_src 0 {vref}

* PD driver already up, so PD is low from the start
vpd pd_n 0 {vdd}

.include fixture.sp

.control
set num_threads=1
save v(vdd) v(bias_ready) v(clk_out) v(xdut.vbp) v(xdut.xvi.vp) v(xdut.xvi.src)
tran 0.2n 3u

* rises through a fixed 0.3 V, so a pulse at a low supply counts too
let ready_rises = 0
let n = 1
while n <= 4
  let t_rise = -1
  meas tran t_rise when v(bias_ready)=0.3 rise=$&n
  if t_rise > 0
    let ready_rises = n
    let t_last = t_rise
  end
  let n = n + 1
end
echo ready_rises = $&ready_rises

let clk_early = 0
if ready_rises > 0
  let t_clk = -1
  meas tran t_clk when v(clk_out)=0.3 rise=1
  if (t_clk > 0) & (t_clk < t_last)
    let clk_early = 1
  end
  meas tran vdd_at_ready find v(vdd) at=$&t_last
  echo vdd_at_ready = $&vdd_at_ready
end
echo clk_early = $&clk_early
rusage time
.endc
.end
