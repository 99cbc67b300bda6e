* model block run: V-to-I converter at code 16, legs held at half of VREF
@includes@

.include @root@/benches/supply.sp
.include @root@/benches/model/vi_circuit.sp

.csparam vref_level={vref}

.control
set num_threads=1
op
let v_src = v(src)
let i_res = i(vres)
let m1 = i(vleg1) / i_res
let m2 = i(vleg2) / i_res
echo v_src = $&v_src
echo i_res = $&i_res
echo m1 = $&m1
echo m2 = $&m2
let v_vp = v(vp)
let v_vbp = v(vbp)
echo v_vp = $&v_vp
echo v_vbp = $&v_vbp
echo bias_ready = $&v(bias_ready)

* loop gain at 10 Hz from voltage and current injection
alter @iinj[acmag] = 0
alter @vinj[acmag] = 1
ac lin 1 10 10
let v_vp = v(vp)
set vplot = $curplot
alter @iinj[acmag] = 1
alter @vinj[acmag] = 0
ac lin 1 10 10
let tv = -({$vplot}.v_vp + 1) / {$vplot}.v_vp
let ti = -i(vinj) / (i(vinj) + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let a_loop = mag(loop)
echo a_loop = $&a_loop
.endc
.end
