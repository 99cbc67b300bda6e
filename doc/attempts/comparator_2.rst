Comparator delay and offset, second attempt
===========================================

Shorter loads and mirrors (M3 and M4 2.5 um x 2.25 um, M5 and M6 1.4 um x 2.25 um, M7 to M10
1 um x 0.75 um), a seventh tail unit, and a regenerative stage and buffer resized for speed.

* Delay on the core's ramp: 3.61 ns (tt), 3.91 ns (ss_cold), 3.80 ns (ff_hot), comparator bench,
  schematic.
* Offset: 1.32 mV sigma, 30 samples at tt.
* Current: 57.8 uA a comparator at tt, 67.3 uA at ff_hot.
* An eighth tail unit pushed the input pair out of saturation, 1.85 mV.

Outcome: both rows missed. Kept, because it cut the delay from 5.3 to 5.7 ns and the drift with
it. This is the comparator in the drawn core.
