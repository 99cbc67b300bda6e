wake_osc datasheet
==================

wake_osc is a 10 MHz relaxation oscillator, delivered as a hard macro on IHP SG13G2 with
sg13_lv devices. It runs from 1.08 to 1.32 V over -40 to 105 C and clocks the housekeeping
logic of a transceiver. In power-down its analog blocks carry no bias current, only leakage,
and after PD is released it comes back to a known frequency and raises CLK_VALID within 2 us.

Operation
---------

A V-to-I converter (an OTA driving a PMOS source) holds the top of a trimmed rppd resistor at
VREF, so the source carries VREF/R. A PMOS mirror copies this current into two equal legs,
and each leg charges its own cap_cmim timing capacitor from 0 V. The two capacitors take
turns: while one charges, the other is held at ground by its reset switch.

Each ramp is watched by its own comparator, which trips when the ramp reaches VREF. The trip
flips an SR latch, which discharges that capacitor and releases the other one, and the latch
output is buffered onto CLK_OUT. One period is therefore two ramps of about RC each plus two
comparator and latch delays. Because VREF sets both the charge current and the threshold, it
drops out of the period to first order, and the frequency rests on R, C, the mirror ratio
and the comparators' offset against VREF.

Matching is where we spend area. Each comparator has a two-stage PMOS-input preamplifier with
0.39 um long input devices, drawn as a common-centroid quad, and a minimum-size cross-coupled
stage behind it. The preamplifier's gain of about 150 makes the offset and hysteresis of the
cross-coupled stage negligible. The two comparators, both timing capacitors, the reset
switches and the decoupling on VREF form osc_core, which is drawn in Magic (see the layout
plot below).

A start-up block kicks the V-to-I loop out of its zero-current state after PD is released
and asserts BIAS_READY once the loop carries its current. Until then the latch is held with
CLK_OUT low, and the first CLK_OUT rise comes about half a period after BIAS_READY. A
SystemVerilog sequencer passes BIAS_READY through two synchroniser flops clocked by CLK_OUT,
counts 8 more rising edges and asserts CLK_VALID. PD or a low BIAS_READY clears it at once.
CLK_VALID does not monitor VREF. After VREF is lost while running, CLK_OUT runs fast
(periods down to 16 ns) for about 0.3 us and then stays high, and BIAS_READY and CLK_VALID
fall only after a delay of up to 1.27 us (wake testbench, ff_hot, extracted core, CI run of
ace2a60). A loss of VREF shorter than that delay may not lower them at all.

The frequency is set with the 5-bit TRIM code, which shorts binary-weighted sections of the
resistor. Code 16 is nominal and a higher code is faster. Near the codes that bring each
corner to 10 MHz, one code moves the frequency by 1.2 to 1.6 %.

A real-number SystemVerilog model of the converter, ramps, comparators and latch comes with
the macro. Its parameters come from block simulations at each corner (the trim table, mirror
ratio, loop gain and offset, ramp start, and the effective capacitance and delay fitted at the
leg currents of codes 0, 16 and 31). It picks the trim code, agrees with the transistors within
0.05 % at the picked code, and carries the temperature sweep and a mismatch population.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VREF
     - analog in
     - 0.3 V reference, loaded only by gates
   * - PD
     - digital in
     - Power-down, active high. The shortest pulse is 20 ns.
   * - TRIM[4:0]
     - digital in, static
     - Frequency trim, binary, code 16 nominal, a higher code is faster
   * - CLK_OUT
     - digital out
     - Clock. Low in power-down and until BIAS_READY.
   * - BIAS_READY
     - digital out
     - High once the V-to-I loop carries its current. Low in power-down.
   * - CLK_VALID
     - digital out
     - High after BIAS_READY and 8 counted CLK_OUT cycles. Cleared by PD or a falling BIAS_READY.

PD may be as short as 20 ns, whether it comes while the macro runs or while the sequencer is
still counting. PD clears the start-up circuit's detectors and kick stop within 20 ns, so
after a pulse of any width the macro wakes up as it does after a long power-down: BIAS_READY
rises once, CLK_VALID stays low until then, and CLK_VALID returns within 2 us of the end of
the pulse. The wake and wake_mid testbenches check these with a 20 ns pulse, and the
wake_pulse testbench checks the time to CLK_VALID and the first valid period after a 120 ns
pulse while running. Pulses of 40 ns to 1 us while running were also run outside CI, at ss,
1.08 V, 105 C (CLK_VALID 1.67 to 1.76 us after the pulse) and at ff, 1.32 V, -40 C (1.01 to
1.03 us), on the extracted core (design notes, "Crossings").
TRIM is static and must be set before PD is released. Hold PD high until VDD is within 1.08
to 1.32 V. With PD low during a slow supply ramp, CLK_VALID can rise before the supply is in
range, while the frequency is still far from its final value.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - VREF
     - 0.3 V, from a source impedance of up to 10 kohm
   * - Load on CLK_OUT
     - 100 fF

Every row is signed off at three corners. The whole-macro testbenches drive VREF through
10 kohm, PD and TRIM through kit inverters, and the supply through a bond wire and pad model.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS
     - Resistors and capacitors
     - VDD
     - Temperature
   * - tt
     - tt
     - typical
     - 1.2 V
     - 27 C
   * - ss_cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
   * - ff_hot
     - ff
     - bcs
     - 1.32 V
     - 105 C

Results
-------

Every figure in the table is simulated. "Extracted core" means the drawn osc_core, extracted
with its capacitance, inside the rest of the macro, whose cells are run as schematics. The
comparator's own figures come from its schematic alone, because the comparator sits inside
the drawn core. Rows from the model bench come from the real-number model, and the model's
agreement row compares the model with the extracted core. A "not measured" row has no figure
in this run. The period jitter is an estimate from .noise, because ngspice has no periodic
noise analysis and its devices are silent in a transient: the comparator's input noise at the
threshold and the noise that the legs and VREF put on the ramp are divided by the ramp slope.
The tables and plots below come from the clean-clone CI run of commit ace2a60. The table, the plots and the open items are written from one sign-off run
folder by ``make datasheet RUN=build/signoff/wake_osc COMMIT=<commit of the run>``.

.. include:: datasheet_results.rst

Plots
-----

.. include:: datasheet_plots.rst

.. figure:: osc_core_layout.png
   :alt: osc_core layout

   osc_core layout, drawn by scripts/layout_png.py from build/layout/osc_core.gds
   (``make layout-png``).

Open items
----------

.. include:: datasheet_open.rst
