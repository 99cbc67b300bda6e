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
| PD | digital in | power-down, active high, shortest pulse 20 ns; hold high until VDD is within 1.08 to 1.32 V |
| TRIM[4:0] | digital in, static | frequency trim, binary, code 16 nominal, a higher code is faster |
| CLK_OUT | digital out | clock into 100 fF, low in power-down and until BIAS_READY |
| BIAS_READY | digital out | the V-to-I loop carries its current, low in power-down |
| CLK_VALID | digital out | from the wake-up sequencer, high after BIAS_READY and 8 counted cycles |

## Results

The comparators, timing capacitors, reset switches and VREF decoupling (osc_core) are drawn
in Magic, and every whole-circuit figure below runs on that extracted layout (capacitance
only), with the other cells as schematics. The figures come from the clean-clone CI run of
commit ace2a60 (`.ci/run`, which runs `signoff run` on signoff/wake_osc.toml and
signoff/osc_core.toml); its own table is build/signoff/wake_osc/spec/table.md, and
doc/datasheet.rst gives every row with its source. Corners: tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 105 C, bcs). Rows that
are not met stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Frequency at code 16, before trim | 9.5 to 10.5 MHz at tt | 9.923 MHz | | | osc |
| Frequency at the code the model picks (code, step from the model) | 9.8 to 10.2 MHz | 10.054 MHz (17, 1.31 %) | 9.952 MHz (28, 1.56 %) | 9.968 MHz (3, 1.24 %) | trim |
| Model against transistors at the picked code | at most 1 % | 0.012 % | 0.003 % | 0.049 % | trim |
| Drift at code 16 over 1.08 to 1.32 V and -40 to 105 C | at most 4 % | 3.23 % (1) | 3.40 % (1) | 3.12 % (1) | drift |
| PD release to CLK_VALID | at most 2 us | 1.31 us | 1.57 us | 1.15 us | wake |
| First valid period against settled | at most 2 % | 0.0013 % | 0.0017 % | 0.0024 % | wake |
| End of a 20 ns PD pulse while running to CLK_VALID | at most 2 us | 1.22 us | 1.49 us | 1.20 us | wake |
| End of a 20 ns PD pulse during a wake-up to CLK_VALID | at most 2 us | 1.22 us | 1.49 us | 1.18 us | wake_mid |
| End of a 120 ns PD pulse while running to CLK_VALID | at most 2 us | 1.31 us | 1.57 us | 1.16 us | wake_pulse |
| First valid period after the 120 ns pulse against settled | at most 2 % | 0.0017 % | 0.0003 % | 0.0004 % | wake_pulse |
| BIAS_READY rises after each 20 ns PD pulse | exactly 1 | 1 | 1 | 1 | wake, wake_mid |
| Resistor top over VREF when BIAS_READY rises after a 20 ns pulse | at least 0.5 | 0.87 | 1.02 | 0.65 | wake, wake_mid |
| Running supply current | at most 250 uA at tt | 199.2 uA | | | osc |
| Power-down current | at most 500 nA at ff_hot | | | 446.0 nA | pd |
| PD release to BIAS_READY, worst of codes 0, 16, 31 | at most 600 ns | 340 ns | 445 ns | 298 ns | startup |
| Resistor top 1 us after release, worst code | 290 to 310 mV | 299.8 mV | 299.8 mV | 299.7 mV | startup |
| V-to-I phase margin, worst of codes 0, 16, 31 | at least 60 deg | 66.7 deg | 64.3 deg | 68.6 deg | vi_loop |
| V-to-I loop gain, worst of codes 0, 16, 31 | at least 50 dB (plan) | 54.8 dB | 55.7 dB | 51.8 dB | vi_loop |
| Comparator offset, sigma, 30 samples | at most 1.2 mV (plan) | 1.32 mV (out of reach) | | | comparator |
| Comparator delay on the core's ramp | at most 3 ns (plan) | 3.61 ns (out of reach) | 3.91 ns (out of reach) | 3.80 ns (out of reach) | comparator |
| Ramp start after the reset switch opens | -1 to 1 mV (plan) | -0.19 mV | -0.004 mV | -0.42 mV | core |
| Supply ramp from 0 V in 1 us, BIAS_READY rises | exactly once | 1 | 1 | 1 | supply_ramp |
| Mismatch, sigma/mean of frequency | at most 0.667 % | 0.525 % | | | mc |
| Mismatch, duty cycle of every sample | 47 to 53 % | 49.71 to 50.44 % | | | mc |
| Sequencer bench, failures and checks (Icarus, around the model) | 0 failures, 20 checks or more | 0 of 450 | | | sequencer_tb |
| Sequencer through the stock OpenROAD flow: violations, setup and hold slack | 0, at least 0 ns | 0, 8.789 ns, 0.130 ns | | | flow |
| Sequencer leakage (slow library) | stretch | 25.7 nW | | | flow |
| Period jitter, an estimate from .noise | stretch, at most 30 ps | 51.2 ps (not met) | 56.9 ps (not met) | 47.0 ps (not met) | jitter |
| After one trim at 27 C, frequency over -40 to 105 C (model) | stretch, within 1.5 % | 2.26 % (not met) | 2.48 % (not met) | 2.66 % (not met) | model |

(1) The drift row is met at every corner, but the design's aim of 3 % is not (design notes,
"Drift breakdown").

The comparator figures are from its schematic on the comparator bench, since the comparator
sits inside the drawn core. The ramp start comes from the core bench on the extracted core.
The trim bench runs the model's block simulations at its corner, lets the model pick the code
nearest 10 MHz and then runs the whole macro at that code. The model bench's mismatch
population gives a 3-sigma spread of 1.42 % at code 16, beside 3 x 0.525 % = 1.58 % from the
transistors' 30 samples. osc_core alone is signed off by `signoff run signoff/osc_core.toml`
(kind analog): zero DRC errors, an LVS match, and each comparator's trip point on a slow ramp
within 3 mV of VREF on the extracted layout, in the same CI run. All four planted faults are
caught: the weak reset switch, the trim unit at twice its length (whose step in the model's
trim table exceeds 1.7 %), the count that ends one edge early, and the layout fault of
osc_core. The crossings of process, supply and temperature are in the design notes
("Crossings").

The clean-clone run of `time bash .ci/run` on commit ace2a60 (8 cores, empty HOME) took
19 min 22 s of wall time and 113.0 CPU-minutes of user time, and ended SIGNOFF PASS for
osc_core and SIGNOFF OPEN for wake_osc (41 of 43 spec items, the two comparator rows out of
reach after three recorded attempts, all three of its faults caught). Its longest bench run
was the model bench at tt, 6.3 minutes against a 25-minute time-out, and every bench finished
within half of its time-out (drift 4.5 of 30 minutes, wake_pulse 3.0 of 12, wake 3.0 of 13,
trim 2.6 of 20, startup 1.8 of 5, wake_mid 1.6 of 8, supply_ramp 1.6 of 5, osc 1.4 of 6,
flow 1.3 of 8, one mc sample 0.9 of 5, jitter 0.2 of 2). These times are read from the first
and last file times of each run folder. On 2 cores the same work should take about an hour,
from its CPU time; that was not run. After that run only the datasheet's generated tables and
plot captions, which name the run, and this paragraph changed.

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
tclsh scripts/crossings.tcl  # block benches and the PD pulse width sweep at the crossings, outside CI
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
