* model block run: one mismatch sample of the comparators, the V-to-I converter and the timing capacitors
@includes@
.include @root@/benches/supply.sp
.include @root@/benches/model/vi_circuit.sp
.include @root@/build/netlist/comparator_subckt.spice

* Two comparators on one input, biased from the converter's VBP, with the
* core's VREF decoupling
xcd1 vref 0 cap_cmim w=29u l=29u m=1
xcd2 vref 0 cap_cmim w=29u l=29u m=1
xcd3 vref 0 cap_cmim w=29u l=29u m=1
xcd4 vref 0 cap_cmim w=29u l=29u m=1
vsweep sweep 0 0
rsweep sweep inp 100
xcmpa vdd 0 inp vref vbp pd outa comparator
xcmpb vdd 0 inp vref vbp pd outb comparator
xload vdd 0 outa outb vdd pd q qb rst1 rst2 sr_latch

* timing capacitor units as in osc_core
vcap1 cap1 0 dc 0 ac 1
vcap2 cap2 0 dc 0 ac 1
xc1a cap1 0 cap_cmim w=16u l=16u m=1
xc1b cap1 0 cap_cmim w=16u l=16u m=1
xc1c cap1 0 cap_cmim w=16u l=16u m=1
xc1d cap1 0 cap_cmim w=16u l=16u m=1
xc2a cap2 0 cap_cmim w=16u l=16u m=1
xc2b cap2 0 cap_cmim w=16u l=16u m=1
xc2c cap2 0 cap_cmim w=16u l=16u m=1
xc2d cap2 0 cap_cmim w=16u l=16u m=1

.csparam vdd_level={vdd}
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

* comparator trip points on a slow sweep up
let sweep_from = vref_level - 0.015
let sweep_to = vref_level + 0.015
dc vsweep $&sweep_from $&sweep_to 20u
let half = vdd_level / 2
let trip_a = -1
let trip_b = -1
let vref_dc = -1
meas dc trip_a find v(inp) when v(outa)=$&half rise=1
meas dc trip_b find v(inp) when v(outb)=$&half rise=1
meas dc vref_dc find v(vref) at=$&vref_level
if (trip_a > 0) & (trip_b > 0) & (vref_dc > 0)
  let offset_a = trip_a - vref_dc
  let offset_b = trip_b - vref_dc
  echo offset_a = $&offset_a
  echo offset_b = $&offset_b
end

* capacitance at 1 MHz
ac lin 1 1meg 1meg
let c1 = -imag(i(vcap1)) / (2 * pi * 1e6)
let c2 = -imag(i(vcap2)) / (2 * pi * 1e6)
echo c1 = $&c1
echo c2 = $&c2
.endc
.end
