Comparator delay and offset, first attempt
==========================================

The first circuit's comparator had a two-stage PMOS-input preamplifier with diode loads.

=========================================  ==========================  ==========================
Sizing                                      Offset, sigma at tt         Delay at 6.5 mV/ns
=========================================  ==========================  ==========================
loads and mirrors 2 um x 0.5 um             2.8 mV (10 samples)         not the limit
loads and mirrors 8 um x 2 um               below 1.3 mV                11.9 ns
30 uA tail, loads 4 um x 2 um, mirrors      1.41 mV (12 samples)        5.0 to 5.4 ns over the
2 um x 2 um (kept)                                                      three corners
=========================================  ==========================  ==========================

Outcome: both rows missed, 45 uA a comparator. The loads are referred to the input by about
gm3/gm1 = 0.5, and larger loads add gate area on the first stage's outputs.
