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

RESULTS_TABLE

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
