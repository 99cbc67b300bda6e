* jitter: period-jitter estimate from .noise on the biased converter and core, code 16
* ngspice has no periodic noise analysis, so every figure here is an estimate from
* small-signal noise at the point where a ramp meets VREF.
.param rhold=20k rdrive=100 f_low=10k

* supply through the bond wire and the pad
vsup vsup 0 {vdd}
.include supply.sp
vdrv vdrv 0 {vdd}

* reference through its source impedance
vref vref_src 0 dc {vref} ac 0
rref vref_src vref 10k

* running, both capacitors released, code 16 on the trim pins
vpd pd_n 0 {vdd}
xpd pd pd_n vdrv 0 sg13g2_inv_1
vrst rst_n 0 {vdd}
xrst rst rst_n vdrv 0 sg13g2_inv_1
vtrim_high trim_high_n 0 0
xtrim_high trim4 trim_high_n vdrv 0 sg13g2_inv_1
vtrim_low trim_low_n 0 {vdd}
xtrim_low trim_low trim_low_n vdrv 0 sg13g2_inv_1

* converter, core, and the latch on the comparator outputs
* The latch's reset outputs are left open, so the legs keep charging the ramps.
xvi vdd 0 vref pd trim_low trim_low trim_low trim_low trim4 rst rst ramp1 ramp2 vbp bias_ready vi_converter
xcore vdd 0 vref vbp pd ramp1 ramp2 rst rst cmp1 cmp2 osc_core
xlatch vdd 0 cmp1 cmp2 bias_ready pd q qb latch_rst1 latch_rst2 sr_latch
cw_vbp vbp 0 20f

* ramps held near the threshold by noiseless bench resistors
* The astable core has no operating point of its own. A resistor to a source
* takes each leg's current at about VREF, and noisy=0 keeps the holding
* equipment out of the spectra. iinj is the reference for the ramp current noise.
vhold1 hold1 0 dc {vref - 10u * rhold} ac 0
rhold1 hold1 ramp1 {rhold} noisy=0
vhold2 hold2 0 dc {vref - 10u * rhold} ac 0
rhold2 hold2 ramp2 {rhold} noisy=0
iinj 0 ramp1 dc 0 ac 0

.include ../spice/vi_converter.spice

.csparam rhold_ohm={rhold}
.csparam rdrive_ohm={rdrive}
.csparam f_start={f_low}

.control
set num_threads=1
let failures = 0

* operating point with both ramps at VREF
op
let hold_v = v(vref) - (v(ramp1) - v(hold1))
set hold_center = $&hold_v
alter vhold1 dc = $hold_center
alter vhold2 dc = $hold_center
op
let leg_a = (v(ramp1) - v(hold1)) / rhold_ohm
let threshold_v = v(vref)
let ramp_offset_mv = (v(ramp1) - v(vref)) * 1e3
echo ramp_offset_mv = $&ramp_offset_mv
let leg_ua = leg_a * 1e6
echo leg_ua = $&leg_ua
set op_plot = $curplot

* timing capacitor with the comparator input, from the ramp admittance at 10 MHz
* C is averaged over four levels, with both ramps alike so that the latch holds
* a defined state (one ramp low and the other balanced failed the operating
* point at ss_cold). Within about 1 mV of its balance the comparator's own
* feedback adds up to 0.3 pF in small signal, but the ramp crosses that band in
* about 0.15 ns.
alter @iinj[acmag] = 1
foreach eighth 1 3 5 7
  let hold_level = {$op_plot}.threshold_v * $eighth / 8 - {$op_plot}.leg_a * rhold_ohm
  alter vhold1 dc = $&hold_level
  alter vhold2 dc = $&hold_level
  ac lin 1 10meg 10meg
  let cap_level = imag(1 / v(ramp1)) / (2 * pi * real(frequency))
  set level_plot_$eighth = $curplot
end
alter vhold1 dc = $hold_center
alter vhold2 dc = $hold_center
let cap_f = ({$level_plot_1}.cap_level + {$level_plot_3}.cap_level + {$level_plot_5}.cap_level + {$level_plot_7}.cap_level) / 4
let cap_pf = cap_f * 1e12
echo cap_pf = $&cap_pf
let slope = {$op_plot}.leg_a / cap_f
let slope_mv_ns = slope * 1e-6
echo slope_mv_ns = $&slope_mv_ns
let ramp_s = {$op_plot}.threshold_v / slope
let ramp_ns = ramp_s * 1e9
echo ramp_ns = $&ramp_ns
set cap_plot = $curplot

* Integration window
* Each ramp integrates the leg current noise on C for Tr, so its spectrum is
* weighted by |sin(pi f Tr) / (pi f)|^2, flat below 1/(2 Tr) and falling as
* 1/f^2 above. Below f_low = 10 kHz, a record of 2000 ramps (1000 periods),
* flicker noise moves every ramp of the record alike, which is frequency error
* rather than jitter. The white part dominates under this weighting, so the
* estimate at tt moves by 1.4 % between 10 and 100 kHz. The sweeps end at
* 3 GHz, or 10 GHz for the comparator, far above its poles.

* ramp transimpedance and the VREF paths, on the noise grid
ac dec 50 $&f_start 3g
let z_ramp = v(ramp1)
set z_plot = $curplot
alter @iinj[acmag] = 0
alter @vref[acmag] = 1
ac dec 50 $&f_start 3g
let vref_gain = v(vref)
let leg_per_volt = v(ramp1) / {$z_plot}.z_ramp
set vref_plot = $curplot

* ramp current noise of one leg, referred to iinj
* Each noise run leaves its integrated totals as the current plot, so the
* spectra are read from the plot before it. VREF's share is taken out here and
* counted once below, with the loop's cancellation.
alter @vref[acmag] = 0
alter @iinj[acmag] = 1
noise v(ramp1) iinj dec 50 $&f_start 3g 1
setplot previous
let f = frequency
let tr = {$cap_plot}.ramp_s
let weight = (sin(pi * f * tr) / (pi * f))^2
let pair = 4 * cos(pi * f * tr)^2
let total_sq = onoise_spectrum^2
let vref_part = onoise_rref^2 / total_sq
let leg_sq = inoise_spectrum^2 * (1 - vref_part)
let leg_charge_sq = integ(leg_sq * weight)
let charge_sq = leg_charge_sq[length(f) - 1]
let ramp_noise_uv = sqrt(charge_sq) / {$cap_plot}.cap_f * 1e6
echo ramp_noise_uv = $&ramp_noise_uv

* trim resistor's share, rhigh base and rppd segments
* A device vector that is missing leaves its share at 0, which fails the run.
let rppd_noise_share = 0
let rhigh_noise_share = 0
let rhigh_part = onoise_n.xvi.xres.xrh.nr1^2 / total_sq
let rppd_part = onoise_n.xvi.xres.xrb.nr1^2 / total_sq
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let rppd_part = rppd_part + onoise_n.xvi.xres.xru{$unit}.nr1^2 / total_sq
end
let rppd_sq = integ(inoise_spectrum^2 * rppd_part * weight)
let rhigh_sq = integ(inoise_spectrum^2 * rhigh_part * weight)
let rppd_noise_share = rppd_sq[length(f) - 1] / charge_sq
let rhigh_noise_share = rhigh_sq[length(f) - 1] / charge_sq
echo rppd_noise_share = $&rppd_noise_share
echo rhigh_noise_share = $&rhigh_noise_share
if (rppd_noise_share le 0) | (rhigh_noise_share le 0)
  echo trim resistor noise missing from the ramp current
  let failures = failures + 1
end
set leg_plot = $curplot

* part common to both legs, from the noise of the ramp difference
* The difference holds the own noise of both legs and none of the common part
* (source device, OTA, resistor), which the two ramps of a period integrate
* back to back. The spacing leaves out the decision delay, about a tenth of Tr.
noise v(ramp1, ramp2) iinj dec 50 $&f_start 3g 1
setplot previous
let own_sq = inoise_spectrum^2 / 2
let common_sq = {$leg_plot}.leg_sq - own_sq
let common_sq = common_sq * (common_sq gt 0)
let own_charge = integ(own_sq * {$leg_plot}.weight)
let common_charge = integ(common_sq * {$leg_plot}.weight * {$leg_plot}.pair)
let last = length(frequency) - 1
let ramp_period_sq = (2 * own_charge[last] + common_charge[last]) / {$op_plot}.leg_a^2
let ramp_jitter_ps = sqrt(ramp_period_sq) * 1e12
echo ramp_jitter_ps = $&ramp_jitter_ps
let common_charge_sq = integ(common_sq * {$leg_plot}.weight)
let ramp_common_share = common_charge_sq[last] / {$leg_plot}.charge_sq
echo ramp_common_share = $&ramp_common_share
set common_plot = $curplot

* VREF noise at the threshold
* VREF sets the threshold and, through the loop, the leg current, so a slow
* change cancels. Each decision moves by (C v(t) - integral of the leg change
* over the ramp) / I, and both decisions of a period add.
alter @iinj[acmag] = 0
alter @vref[acmag] = 1
noise v(vref) vref dec 50 $&f_start 3g 1
setplot previous
let vref_noise_sq = integ(onoise_spectrum^2)
let vref_noise_uv = sqrt(vref_noise_sq[length(frequency) - 1]) * 1e6
echo vref_noise_uv = $&vref_noise_uv
let source_sq = (onoise_rref * inoise_spectrum / onoise_spectrum)^2
let omega = 2 * pi * frequency
let phase = omega * {$cap_plot}.ramp_s
let turn = cos(phase) + j(sin(phase))
let shift = {$cap_plot}.cap_f * {$vref_plot}.vref_gain * turn - {$vref_plot}.leg_per_volt * (turn - 1) / j(omega)
let vref_timing_sq = integ(source_sq * (mag(shift) / {$op_plot}.leg_a)^2 * {$leg_plot}.pair)
let vref_period_sq = vref_timing_sq[length(frequency) - 1]
let vref_jitter_ps = sqrt(vref_period_sq) * 1e12
echo vref_jitter_ps = $&vref_jitter_ps
set vref_noise_plot = $curplot

* comparator 2 at its threshold, driven through a noiseless 100 ohm
* The noise at the preamplifier output is integrated over the comparator's own
* poles and referred to its input by the DC gain. Its VREF share is taken out,
* since the VREF term above holds it.
alter @vref[acmag] = 0
alter rhold2 = $&rdrive_ohm
let hold_from = {$op_plot}.threshold_v - 0.02
let hold_to = {$op_plot}.threshold_v + 0.02
dc vhold2 $&hold_from $&hold_to 0.2m
let preamp_out = v(xcore.xcmp2.a) - v(xcore.xcmp2.b)
let hold_balance = -1
meas dc hold_balance when preamp_out=0 cross=1
if hold_balance < 0
  echo comparator balance not found
  let failures = failures + 1
  let hold_balance = {$op_plot}.threshold_v
end
alter vhold2 dc = $&hold_balance
alter @vhold2[acmag] = 1
noise v(xcore.xcmp2.a, xcore.xcmp2.b) vhold2 dec 50 $&f_start 10g 1
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let comparator_gain_vv = gain[0]
echo comparator_gain_vv = $&comparator_gain_vv
let own_out_sq = onoise_spectrum^2 - onoise_rref^2
let own_out = integ(own_out_sq)
let comparator_noise_uv = sqrt(own_out[length(frequency) - 1]) / comparator_gain_vv * 1e6
echo comparator_noise_uv = $&comparator_noise_uv
let comparator_jitter_ps = comparator_noise_uv * 1e-6 / {$cap_plot}.slope * 1e12
echo comparator_jitter_ps = $&comparator_jitter_ps

* period jitter, both decisions, both ramps and VREF added in power
let period_sq = 2 * (comparator_jitter_ps * 1e-12)^2 + {$common_plot}.ramp_period_sq + {$vref_noise_plot}.vref_period_sq
let period_jitter_ps = sqrt(period_sq) * 1e12
if failures > 0
  echo period_jitter_ps = failed
else
  echo period_jitter_ps = $&period_jitter_ps
end
rusage time
.endc
.end
