# wake_osc

wake_osc is a 10 MHz relaxation-oscillator hard macro on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 105 C). It clocks the housekeeping logic of a transceiver, powers down
completely, and wakes to a known frequency in a defined time.

A V-to-I converter forces the 0.3 V reference VREF across a trimmed rppd resistor R. Two
matched PMOS legs copy that current into two cap_cmim timing capacitors, which charge in turn
from 0 V. Each ramp is compared with VREF by its own comparator, and an SR latch discharges
the capacitor that has crossed and releases the other. VREF sets both the current and the
threshold, so it cancels to first order and the period is about 2RC plus two comparator
delays. The accuracy rests on the comparators' offset against VREF. Each comparator is a
two-stage PMOS-input preamplifier with 0.39 um input devices laid out as a common-centroid
quad, followed by a minimum-size cross-coupled regenerative stage whose offset and hysteresis
the preamplifier's gain of about 140 hides.

```
 VREF ──┬──────────────────┬───────────────────────────┐
        │   ┌─────┐        │                           │
        └──►│ OTA ├─ VP ───┼─► pmos_mirror: source,    │
   ┌───────►│     │        │   legs 1 and 2, replica   │
   │        └─────┘        │      │ RAMP1   │ RAMP2    │
   │                       │      ▼         ▼          ▼
   │  trim_resistor ◄─ SRC ┘   C1 + cmp1  C2 + cmp2 (osc_core)
   │  (TRIM[4:0])                 │ CMP1    │ CMP2
   └── RTOP                       ▼         ▼
                              sr_latch ─ Q ─► clock_driver ─► CLK_OUT
   bias_start: kick, VBP, BIAS_READY ─► latch hold, sequencer ─► CLK_VALID
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | analog in | 0.3 V from a source of up to 10 kohm, loaded only by gates |
| PD | digital in | power-down, active high |
| TRIM[4:0] | digital in, static | frequency trim, binary, code 16 nominal, a higher code is faster |
| CLK_OUT | digital out | clock into 100 fF, low in power-down and until BIAS_READY |
| BIAS_READY | digital out | the V-to-I loop carries its current, low in power-down |
| CLK_VALID | digital out | from the wake-up sequencer, high after BIAS_READY and 8 counted cycles |

## Results

The comparators, timing capacitors, reset switches and VREF decoupling (osc_core) are drawn
in Magic, and every whole-circuit figure below runs on that extracted layout (capacitance
only), with the other cells as schematics. The figures come from `signoff run
signoff/wake_osc.toml` on the circuit of the final commit, run on the working tree before it
was committed. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors
wcs) and ff_hot (ff, 1.32 V, 105 C, bcs). Cells marked "no value" were lost in that run to a
solver failure, which the fixture and the solver options of the final commit address (design
notes, "Bond wire inductance and the solver"). The CI run on a clean clone of that commit
writes its own table to build/signoff/wake_osc/spec/table.md. Rows that are not met stand in
`signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Frequency at code 16, before trim | 9.5 to 10.5 MHz at tt | 9.994 MHz | 8.40 MHz | 11.84 MHz | osc |
| Drift at code 16 over 1.08 to 1.32 V and -40 to 105 C | at most 4 % | 3.20 % (1) | 3.43 % | 3.05 % (1) | drift |
| PD release to CLK_VALID | at most 2 us | 1.13 to 1.56 us over the corners | | | wake |
| First valid period against settled | at most 2 % | at most 0.002 % | | | wake |
| Running supply current | at most 250 uA at tt | 203.0 uA | | | osc |
| Power-down current | at most 500 nA at ff_hot | | | 391.6 nA | pd |
| V-to-I phase margin, worst of codes 0, 16, 31 | at least 60 deg | 66.0 deg at worst | | | vi_loop |
| V-to-I loop gain, worst of codes 0, 16, 31 | at least 50 dB (plan) | | | 48.0 dB (not met) | vi_loop |
| Comparator offset, sigma, 30 samples | at most 1.2 mV (plan) | 1.32 mV (not met) | | | comparator |
| Comparator delay on the core's ramp | at most 3 ns (plan) | 3.61 ns (not met) (3) | 3.91 ns (not met) (3) | 3.80 ns (not met) (3) | comparator |
| Supply ramp from 0 V in 1 us, BIAS_READY rises | exactly once | 1 | | | supply_ramp |
| Mismatch, sigma/mean of frequency | at most 0.667 % | no value; 0.525 % over 27 of 30 samples (2) | | | mc |
| Mismatch, duty cycle of every sample | 47 to 53 % | no value; 49.64 to 50.50 % over 27 of 30 samples (2) | | | mc |

(1) From `signoff sim signoff/wake_osc.toml drift` at that corner on the final commit's
circuit and fixture, since that sign-off run lost these two corners. The drift row is met at
every corner, but the design's aim of 3 % is not (design notes, "Drift breakdown").

(2) From the clean-clone CI run of the osc_core commit (extracted core). Samples 3, 5 and 18
stop with "timestep too small" at VDD, so both rows have no value and stand in
`signoff/pending`. Without `cshunt` all 30 samples finish (0.511 % and 49.64 to 50.49 %,
`signoff sim signoff/wake_osc.toml mc --corner tt --samples 30`), but the wake, trim and
supply_ramp benches then stop at other corners. The design notes ("Bond wire inductance and
the solver") list what was tried.

(3) From `signoff sim signoff/wake_osc.toml comparator` at that corner on the final commit,
after the bench's supply lost the bond wire's 1 nH.

The comparator figures are from its schematic on the comparator bench, since the comparator
sits inside the drawn core. osc_core alone is signed off by `signoff run
signoff/osc_core.toml` (kind analog): zero DRC errors, an LVS match, and each comparator's
trip point on a slow ramp within 3 mV of VREF on the extracted layout (0.72 to 2.11 mV over
the three corners). The model, the sequencer's own bench and flow, the jitter estimate,
two of the four planted faults and the datasheet are not built yet.

The clean-clone run of `.ci/run` on commit e0e05c9 (the final circuit and benches; only this line changed after it) took 14 min 7 s on 8 cores and ended
SIGNOFF PASS for osc_core and SIGNOFF OPEN for wake_osc.

![osc_core layout](doc/osc_core_layout.png)

## Running it

The project needs the chip machine's tools on PATH: xschem, ngspice 45, Icarus Verilog, Magic,
tclsh 8.6 and `signoff`, the project's sign-off command, with the IHP SG13G2 kit under `$PDK_ROOT`.
Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

```
make sim     # netlists, RTL, and the osc bench at typical: frequency, duty cycle, current
make test    # the measurement scripts on synthetic waveforms; ends with 'N passed, N failed'
make signoff # signoff run signoff/wake_osc.toml
make layout  # build/layout/osc_core.gds from layout/osc_core.tcl, and osc_core's netlist
make layout-png  # doc/osc_core_layout.png with KLayout's Python module ($PYTHON_EXE)
tclsh scripts/crossings.tcl  # block benches at the crossings, outside CI
```

CI (`.ci/run`) builds everything from source, runs `make test`, prints `signoff/pending`, and
runs `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, pmos_mirror, trim_resistor, bias_start, comparator, sr_latch, clock_driver |
| spice/ | hand-written levels: vi_converter, osc_core, wake_osc, and the sequencer's d_cosim wrapper |
| layout/ | osc_core.tcl, the Magic script that draws osc_core |
| rtl/ | wake_sequencer.sv |
| benches/ | ngspice decks, one for each bench, and fixture.sp, the board that every whole-macro deck includes |
| scripts/ | clock measurement, bench post scripts, the trim search and the crossings runner (Tcl), and the layout plot (KLayout Python) |
| tests/ | tests of the scripts; tests/cases holds the synthetic waveforms, made by tests/make_cases.tcl; tests/faults holds the planted faults |
| doc/ | design review table and design notes |
| signoff/ | sign-off configurations (wake_osc, osc_core), the locked limits and the pending list |
