* model block run: mirror with its source device a diode on the bench current, as in the core runs, legs held at half of VREF
@includes@
.param i_source=@i_source@

* supply through the bond wire and the pad
vsup vsup 0 {vdd}
.include @root@/benches/supply.sp
vdrv vdrv 0 {vdd}

* running, both legs into their ramps
vpd pd_n 0 {vdd}
xpd pd pd_n vdrv 0 sg13g2_inv_1
vrst rst_n 0 {vdd}
xrst rst rst_n vdrv 0 sg13g2_inv_1
vleg1 leg1 0 {vref / 2}
vleg2 leg2 0 {vref / 2}

isource vp 0 {i_source}
xmirror vdd 0 vp pd rst rst vp leg1 leg2 repl pmos_mirror
xstart vdd 0 pd vp repl vbp start_ready bias_start
.nodeset v(vp)=@v_vp@ v(vbp)=@v_vbp@

.control
set num_threads=1
op
let i_source = @i_source@
let m1 = i(vleg1) / i_source
let m2 = i(vleg2) / i_source
echo m1 = $&m1
echo m2 = $&m2
.endc
.end
