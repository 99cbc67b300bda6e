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
| PD | digital in | power-down, active high, shortest pulse 20 ns |
| TRIM[4:0] | digital in, static | frequency trim, binary, code 16 nominal, a higher code is faster |
| CLK_OUT | digital out | clock into 100 fF, low in power-down and until BIAS_READY |
| BIAS_READY | digital out | the V-to-I loop carries its current, low in power-down |
| CLK_VALID | digital out | from the wake-up sequencer, high after BIAS_READY and 8 counted cycles |

## Results

The comparators, timing capacitors, reset switches and VREF decoupling (osc_core) are drawn
in Magic, and every whole-circuit figure below runs on that extracted layout (capacitance
only), with the other cells as schematics. The figures come from the clean-clone CI run of
commit 08b3332 (`.ci/run`, which runs `signoff run signoff/wake_osc.toml`); its own table is
build/signoff/wake_osc/spec/table.md. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C,
resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 105 C, bcs). Rows that are not met
stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Frequency at code 16, before trim | 9.5 to 10.5 MHz at tt | 9.995 MHz | 8.43 MHz | 11.89 MHz | osc |
| Drift at code 16 over 1.08 to 1.32 V and -40 to 105 C | at most 4 % | 3.22 % (2) | 3.43 % (2) | 3.04 % (2) | drift |
| PD release to CLK_VALID | at most 2 us | 1.31 us | 1.56 us | 1.13 us | wake |
| First valid period against settled | at most 2 % | 0.005 % | 0.0003 % | 0.002 % | wake |
| Running supply current | at most 250 uA at tt | 203.0 uA | | | osc |
| Power-down current | at most 500 nA at ff_hot | | | 434.4 nA (1) | pd |
| V-to-I phase margin, worst of codes 0, 16, 31 | at least 60 deg | 67.9 deg | 66.0 deg | 69.4 deg | vi_loop |
| V-to-I loop gain, worst of codes 0, 16, 31 | at least 50 dB (plan) | 50.6 dB | 51.4 dB | 48.0 dB (not met) | vi_loop |
| Comparator offset, sigma, 30 samples | at most 1.2 mV (plan) | 1.32 mV (not met) | | | comparator |
| Comparator delay on the core's ramp | at most 3 ns (plan) | 3.61 ns (not met) | 3.91 ns (not met) | 3.80 ns (not met) | comparator |
| Ramp start after the reset switch opens | -1 to 1 mV (plan) | -1.57 mV (not met) | -1.25 mV (not met) | -1.94 mV (not met) | core |
| Supply ramp from 0 V in 1 us, BIAS_READY rises | exactly once | 1 | | | supply_ramp |
| Mismatch, sigma/mean of frequency | at most 0.667 % | 0.510 % | | | mc |
| Mismatch, duty cycle of every sample | 47 to 53 % | 49.64 to 50.50 % | | | mc |

(1) 391.6 nA from the same bench on commit 970251a, before the PMOS dummies of the
comparator rows were tied off to VDD (`signoff sim signoff/wake_osc.toml pd --corner
ff_hot`, extracted core). Each of those dummies is an off device from VDD to TAIL or TAILS,
beside the PD switch (design notes, "Bond wire inductance and the solver").

(2) The drift row is met at every corner, but the design's aim of 3 % is not (design notes,
"Drift breakdown").

The comparator figures are from its schematic on the comparator bench, since the comparator
sits inside the drawn core. The ramp start comes from the core bench on the extracted core. osc_core alone is signed off by `signoff run
signoff/osc_core.toml` (kind analog): zero DRC errors, an LVS match, and each comparator's
trip point on a slow ramp within 3 mV of VREF on the extracted layout (0.72 to 2.11 mV over
the three corners, in the same CI run). The model, the sequencer's own bench and flow, the jitter estimate,
two of the four planted faults and the datasheet are not built yet.

The clean-clone run of `.ci/run` on commit 08b3332 took 14 min 19 s on 8 cores and ended
SIGNOFF PASS for osc_core and SIGNOFF OPEN for wake_osc (23 of 33 spec items, every failure
on the pending list). After it, only documents and comments changed, with one loop of the
layout script rewritten and the layout picture's device names picked without a name
pattern; the extracted osc_core netlist that this script gives is the same
line for line, and `signoff run signoff/osc_core.toml --only drawn` passes DRC and LVS.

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
runs `signoff run` on every configuration in `signoff/`, both at once, each into its own log
under build/ci, which it prints afterwards.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, pmos_mirror, trim_resistor, bias_start, comparator, sr_latch, clock_driver |
| spice/ | hand-written levels: vi_converter, osc_core, wake_osc |
| layout/ | osc_core.tcl, the Magic script that draws osc_core |
| rtl/ | wake_sequencer.sv |
| benches/ | ngspice decks, one for each bench, fixture.sp, the board that every whole-macro deck includes, and wake_stimulus.sv, the wake benches' stimulus, which runs beside the sequencer in Icarus |
| scripts/ | clock measurement, bench post scripts, the trim search and the crossings runner (Tcl), and the layout plot (KLayout Python) |
| tests/ | tests of the scripts; tests/cases holds the synthetic waveforms, made by tests/make_cases.tcl; tests/faults holds the planted faults |
| doc/ | design review table and design notes |
| signoff/ | sign-off configurations (wake_osc, osc_core), the locked limits and the pending list |
