* pd: power-down current of the whole macro
.param code=16

vsup vsup 0 {vdd}
vref vref_src 0 {vref}

* power-down held high
vpd pd_n 0 0

.include fixture.sp

.control
set num_threads=1
save v(clk_out) v(bias_ready) i(vsup)
tran 1n 2u
meas tran idd avg i(vsup) from=1.5u to=2u
let idd_na = -idd * 1e9
echo idd_na = $&idd_na
meas tran clk_max max v(clk_out) from=1.5u to=2u
meas tran ready_max max v(bias_ready) from=1.5u to=2u
rusage time
.endc
.end
