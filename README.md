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
commit 3cce4f4 (`.ci/run`, which runs `signoff run` on signoff/wake_osc.toml and
signoff/osc_core.toml); its own table is build/signoff/wake_osc/spec/table.md. Corners: tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and ff_hot (ff,
1.32 V, 105 C, bcs). Rows that are not met stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Frequency at code 16, before trim | 9.5 to 10.5 MHz at tt | 9.895 MHz | 8.34 MHz | 11.75 MHz | osc |
| Frequency at the picked code (code, step) | 9.8 to 10.2 MHz | 10.026 MHz (17, 1.31 %) | 9.930 MHz (28, 1.56 %) | 10.058 MHz (4, 1.23 %) | trim |
| Drift at code 16 over 1.08 to 1.32 V and -40 to 105 C | at most 4 % | 3.17 % (1) | 3.34 % (1) | 3.06 % (1) | drift |
| PD release to CLK_VALID | at most 2 us | 1.36 us | 1.64 us | 1.17 us | wake |
| First valid period against settled | at most 2 % | 0.002 % | 0.005 % | 0.0004 % | wake |
| End of a 20 ns PD pulse while running to CLK_VALID | at most 2 us | 1.50 us | 1.53 us | 1.51 us | wake |
| End of a 20 ns PD pulse during a wake-up to CLK_VALID | at most 2 us | 1.49 us | 1.53 us | 1.50 us | wake_mid |
| BIAS_READY rises after each PD pulse | exactly 1 | 1 | 1 | 1 | wake, wake_mid |
| Resistor top over VREF when BIAS_READY rises after a pulse | at least 0.5 | 0.81 | 1.01 | 0.61 | wake, wake_mid |
| Running supply current | at most 250 uA at tt | 194.9 uA | | | osc |
| Power-down current | at most 500 nA at ff_hot | | | 440.6 nA | pd |
| PD release to BIAS_READY, worst of codes 0, 16, 31 | at most 600 ns | 393 ns | 518 ns | 310 ns | startup |
| Resistor top 1 us after release, worst code | 290 to 310 mV | 299.8 mV | 299.8 mV | 299.6 mV | startup |
| V-to-I phase margin, worst of codes 0, 16, 31 | at least 60 deg | 66.7 deg | 64.3 deg | 68.6 deg | vi_loop |
| V-to-I loop gain, worst of codes 0, 16, 31 | at least 50 dB (plan) | 54.8 dB | 55.7 dB | 51.8 dB | vi_loop |
| Comparator offset, sigma, 30 samples | at most 1.2 mV (plan) | 1.32 mV (not met) | | | comparator |
| Comparator delay on the core's ramp | at most 3 ns (plan) | 3.61 ns (not met) | 3.91 ns (not met) | 3.80 ns (not met) | comparator |
| Ramp start after the reset switch opens | -1 to 1 mV (plan) | -1.59 mV (not met) | -1.27 mV (not met) | -1.97 mV (not met) | core |
| Supply ramp from 0 V in 1 us, BIAS_READY rises | exactly once | 1 | 1 | 1 | supply_ramp |
| Mismatch, sigma/mean of frequency | at most 0.667 % | 0.399 % | | | mc |
| Mismatch, duty cycle of every sample | 47 to 53 % | 49.61 to 50.34 % | | | mc |

(1) The drift row is met at every corner, but the design's aim of 3 % is not (design notes,
"Drift breakdown").

The comparator figures are from its schematic on the comparator bench, since the comparator
sits inside the drawn core. The ramp start comes from the core bench on the extracted core.
osc_core alone is signed off by `signoff run signoff/osc_core.toml` (kind analog): zero DRC
errors, an LVS match, and each comparator's trip point on a slow ramp within 3 mV of VREF on
the extracted layout (0.72 to 2.11 mV over the three corners, in the same CI run). The
model, the sequencer's own bench and flow, the jitter estimate, two of the four planted
faults and the datasheet are not built yet. The crossings of process, supply and
temperature are in the design notes ("Crossings").

The clean-clone run of `time bash .ci/run` on commit 3cce4f4 (8 cores, empty HOME) took
14 min 37 s of wall time and 100.3 CPU-minutes of user time, and ended SIGNOFF PASS for
osc_core and SIGNOFF OPEN for wake_osc (32 of 41 spec items, every failure on the pending
list, the weak-reset fault caught). Its longest bench run was the drift bench at ss_cold,
5.7 minutes against a 30-minute time-out, and every bench finished within half of its
time-out (trim 4.6 of 20 minutes, wake 3.3 of 13, startup 2.2 of 5, wake_mid 2.0 of 8, osc
1.6 of 6, one mc sample 1.2 of 5). On 2 cores the same work should take under an hour,
because each run costs less CPU time with fewer runs beside it; that estimate was not run.
After that run only documents, the reason text of one pending row and one comment of the
wake deck changed.

![osc_core layout](doc/osc_core_layout.png)

## Running it

The project needs the chip machine's tools on PATH: xschem, ngspice 45, Icarus Verilog, Magic,
OpenROAD with Yosys and KLayout, tclsh 8.6 and `signoff`, the project's sign-off command, with the
IHP SG13G2 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME` (default
/opt/orfs/flow).
Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

```
make sim     # netlists, RTL, and the osc bench at typical: frequency, duty cycle, current
make test    # the measurement scripts on synthetic waveforms; ends with 'N passed, N failed'
make signoff # signoff run signoff/wake_osc.toml
make layout  # build/layout/osc_core.gds from layout/osc_core.tcl, and osc_core's netlist
make layout-png  # doc/osc_core_layout.png with KLayout's Python module ($PYTHON_EXE)
make sequencer-tb  # the sequencer's self-checking bench around the model, in Icarus
make flow    # the sequencer through the stock OpenROAD flow, slack, violations and leakage
make datasheet RUN=build/signoff/wake_osc COMMIT=<commit of that run>  # plots and tables of doc/datasheet.rst
tclsh scripts/crossings.tcl  # block benches at the crossings, outside CI
```

`make plots` and `make datasheet` install matplotlib and NumPy from PyPI into a venv under
build/ the first time they run.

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
| model/ | the real-number model (wake_osc_model.sv), its parameter reader and bench, and tt.par, the parameter file that the model bench wrote at tt, which the sequencer bench reads |
| benches/ | ngspice decks, one for each bench, fixture.sp, the board that every whole-macro deck includes, wake_stimulus.sv, the wake benches' stimulus, which runs beside the sequencer in Icarus, sequencer_tb.sv, and benches/model, the block decks behind the model |
| scripts/ | clock measurement, bench post scripts, the model's block runs and its run in Icarus, the trim and model benches, the sequencer bench and flow, the datasheet table and the crossings runner (Tcl), and the layout and datasheet plots (Python) |
| tests/ | tests of the scripts and of the model on known answers; tests/cases holds the synthetic waveforms, made by tests/make_cases.tcl, and the other test inputs; tests/faults holds the planted faults |
| doc/ | datasheet and its plots, design review table, design notes, and doc/attempts, the records of the comparator's three attempts |
| signoff/ | sign-off configurations (wake_osc, osc_core), the locked limits and the pending list |
