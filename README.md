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

Every figure below is from the schematic, since no layout is extracted yet. They come from the
CI run of `signoff run signoff/wake_osc.toml` on the commit that added this table, whose
own table is written to build/signoff/wake_osc/spec/table.md. Corners: tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 105 C,
bcs). Rows that are not met stand in `signoff/pending`, and that run ended SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Oscillates, full-swing periods from 1.8 to 3.0 us | at least 8 | 11 | 9 | 12 | osc |
| Frequency at code 16, before trim | 9.5 to 10.5 MHz at tt | 10.005 MHz | 8.479 MHz | 11.606 MHz | osc |
| Duty cycle at code 16 | | 50.06 % | 50.09 % | 50.06 % | osc |
| Frequency at the picked code | 9.8 to 10.2 MHz | 10.005 (code 16) | 9.943 (code 27) | 10.045 (code 4) | trim |
| Trim step at the picked code | at most 1.7 % | 1.47 % | 1.68 % | 1.15 % | trim |
| Drift at code 16 over 1.08 to 1.32 V and -40 to 105 C | at most 4 % | 4.26 % (not met) | 4.12 % (not met) | 4.50 % (not met) | drift |
| Mismatch, sigma/mean of frequency, 30 samples | at most 0.667 % | 0.539 % | | | mc |
| Mismatch, duty cycle of every sample | 47 to 53 % | 49.71 to 50.47 % | | | mc |
| PD release to CLK_VALID | at most 2 us | 1.27 us | 1.52 us | 1.09 us | wake |
| First valid period against settled | at most 2 % | 0.006 % | 0.005 % | 0.001 % | wake |
| Running supply current | at most 250 uA at tt | 169.9 uA | 137.6 uA | 207.2 uA | osc |
| Power-down current, analog blocks | at most 500 nA at ff_hot | | | 379 nA | pd |
| V-to-I phase margin, worst of codes 0, 16, 31 | at least 60 deg | 67.5 deg | 65.5 deg | 69.1 deg | vi_loop |
| V-to-I loop gain, worst of codes 0, 16, 31 | at least 50 dB (plan) | 50.8 dB | 51.4 dB | 48.6 dB (not met) | vi_loop |
| PD release to BIAS_READY, worst of codes 0, 16, 31 | at most 600 ns | 289 ns | 387 ns | 211 ns | startup |
| Resistor top 1 us after release | 290 to 310 mV | 299.2 mV | 299.2 mV | 299.0 mV | startup |
| Comparator DC gain | at least 50 (plan) | 140 | 134 | 141 | comparator |
| Comparator offset, sigma, 30 samples | at most 1.2 mV (plan) | 1.42 mV (not met) | | | comparator |
| Comparator delay at 6.5 mV/ns | at most 3 ns (plan) | 5.23 ns (not met) | 5.50 ns (not met) | 5.56 ns (not met) | comparator |
| Ramp start voltage | within 1 mV (plan) | -1.72 mV (not met) | -1.44 mV (not met) | -2.20 mV (not met) | core |

The model, the sequencer's own bench and flow, the drawn core, the planted faults, the jitter
estimate and the datasheet are not built yet. That CI run took 16 minutes on 8 cores, and a
whole-macro transient of 3 us took 80 to 104 s on one thread.

## Running it

The project needs the chip machine's tools on PATH: xschem, ngspice 45, Icarus Verilog, tclsh
8.6 and `signoff`, the project's sign-off command, with the IHP SG13G2 kit under `$PDK_ROOT`.
Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

```
make sim     # netlists, RTL, and the osc bench at typical: frequency, duty cycle, current
make test    # the measurement scripts on synthetic waveforms; ends with 'N passed, N failed'
make signoff # signoff run signoff/wake_osc.toml
```

CI (`.ci/run`) builds everything from source, runs `make test`, prints `signoff/pending`, and
runs `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, pmos_mirror, trim_resistor, bias_start, comparator, sr_latch, clock_driver |
| spice/ | hand-written levels: vi_converter, osc_core, wake_osc, and the sequencer's d_cosim wrapper |
| rtl/ | wake_sequencer.sv |
| benches/ | ngspice decks, one for each bench of signoff/wake_osc.toml |
| scripts/ | clock measurement, bench post scripts and the trim search (Tcl) |
| tests/ | tests of the scripts; tests/cases holds the synthetic waveforms, made by tests/make_cases.tcl |
| doc/ | design review table and design notes |
| signoff/ | sign-off configuration, the locked limits and the pending list |
