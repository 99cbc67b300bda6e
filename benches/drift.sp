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
save v(clk_out)

* reference point, then the corners of the box
* The temperature is set after reset, which would restore the deck's own
alterparam vdd=1.2
reset
option temp=27
tran 0.2n 3u
wrdata clk_ref.txt v(clk_out)

alterparam vdd=1.08
reset
option temp=-40
tran 0.2n 3u
wrdata clk_cold_low.txt v(clk_out)

alterparam vdd=1.32
reset
option temp=-40
tran 0.2n 3u
wrdata clk_cold_high.txt v(clk_out)

alterparam vdd=1.08
reset
option temp=105
tran 0.2n 3u
wrdata clk_hot_low.txt v(clk_out)

alterparam vdd=1.32
reset
option temp=105
tran 0.2n 3u
wrdata clk_hot_high.txt v(clk_out)
rusage time
.endc
.end
