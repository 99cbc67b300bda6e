Design notes
============

Failures met while building the first whole circuit, each with its cause and the fix now in
the design. Figures name the run that gave them. All of them are schematic simulations.

Comparator
----------

Single-stage preamplifier too slow
   The first cut was a five-transistor PMOS-input amplifier with a current-mirror load,
   followed by the regenerative stage. Its high-impedance output sat at ground while the ramp
   was far below VREF, and after the crossing it had to slew 0.35 V with a current that grew
   only with the overdrive. The output had moved 70 mV 4 ns after the crossing in a
   prototype run at tt (ramp of 6.5 mV/ns, 20 uA tail). The fix is a diode-loaded first stage,
   whose outputs never leave the balance point by much, followed by a second gain stage.

Regenerative stage set the threshold
   A cross-coupled PMOS pair over two NMOS pull-downs (a DCVS stage) after the second stage
   switched when node A alone passed a level, not when A and B crossed. With a preamplifier
   gain of 60 that moved the threshold by +2.3 mV (tt), +7.1 mV (ss_cold) and -5.1 mV
   (ff_hot) in the ``comparator`` bench. The regenerative stage is now a differential pair
   whose tail copies both first-stage loads, with cross-coupled and diode PMOS loads, and an
   output buffer that compares two currents. Its threshold is within 0.07 mV of VREF at the
   three corners.

Offset against speed
   With 2 um x 0.5 um loads and mirrors the offset was 2.8 mV sigma at tt (``comparator``
   bench, 10 samples), because the loads are referred to the input by gm3/gm1 of about 0.5.
   Loads and mirrors of 8 um x 2 um cut it below 1.3 mV but the larger gate area on D1 and
   D2 raised the delay at 6.5 mV/ns to 11.9 ns. The tail is now 30 uA, which raises gm1
   faster than gm3, with 4 um x 2 um loads and 2 um x 2 um mirrors. The offset is 1.41 mV
   sigma (12 samples at tt) and the delay is 5.0 to 5.4 ns at the three corners. Each
   comparator draws about 45 uA, above the 40 uA of the plan, and the whole macro stays
   within the running-current limit.

Comparator leakage in power-down
   With VBP pulled to VDD the tails were off, yet each comparator drew 214 nA at ff_hot,
   1.32 V, 105 C (operating point of one comparator with PD high), and the whole macro 580 nA
   against the 500 nA limit. Most of it ran through the second stage and its long NMOS
   mirrors, whose threshold is near 0.2 V and which leak at 105 C. A single PMOS switch on PD
   now feeds the tail and every PMOS of the comparator but the output inverter, and a small
   NMOS holds the buffer output low, so CMP1 and CMP2 sit high and defined in power-down.
   Each comparator then draws 109 nA in the same run.

Benches
-------

Drift ran every point at one temperature
   The drift deck first set ``option temp`` and then called ``reset`` to apply the new supply.
   ``reset`` restores the temperature of the deck's own ``.temp``, so the first run at tt gave
   the same frequency at -40 C and at 105 C. The temperature is now set after ``reset``,
   which a small rppd deck confirmed (105 C, then 27 C where -40 C was asked in the old order).

Transient step limit
   ngspice takes the print step of ``tran`` as its largest time step. A 50 ps step made a
   2.2 us whole-macro run take 106 s at tt. A 0.2 ns step gives the same frequency within
   0.01 % and 57 s, and 0.5 ns moved it by 0.15 %, so 0.2 ns is used.

Whole-circuit frequency at typical
   The first whole circuit ran at 9.60 MHz at code 16 (``osc`` bench, tt), because each half
   period carries about 5.5 ns of comparator, latch and reset delay and the comparator input
   adds to C. R16 was lowered from 27.5 kohm to 26.3 kohm with R_u kept at 1.45 % of it, which
   gave 10.003 MHz.

V-to-I converter
----------------

OTA gain
   Long NMOS mirror devices showed an output conductance of about 1 uS whatever their
   length, so the OTA stopped near 42 dB. The mirrors are now split-length devices with
   20 kohm rppd degeneration, for about 48 dB in the OTA and 49 to 54 dB of loop gain.

Phase margin
   The 7 um mirror devices have a transit frequency near 10 MHz, and with nothing added at VP
   the margin was 3 to 30 degrees. 6 pF from VP to VDD and a one-unit OTA tail give 65.5 to
   69.1 degrees (``vi_loop`` bench, worst of codes 0, 16 and 31).

Leakage and switched references in bias_start
   Long NMOS leaks about 28 nA/um at ff_hot, and the kick device leaked 0.6 uA into VP. Short
   series switches now open those paths in power-down. Weak long PMOS references that were
   switched by their gates coupled the PD edge into the detector and tripped the kick release
   at ss_cold, so their gates now sit at VSS and their sinks are opened instead. Pull-ups on
   detector nodes fed the references backwards (0.77 uA at tt) and were removed.

BIAS_READY and CLK_OUT pulses on a supply ramp
   With the supply ramped from 0 to 1.2 V in 1 us and PD held low, BIAS_READY rose with VDD
   at about 0.4 V, CLK_OUT pulsed once at 0.55 V, and BIAS_READY fell again until the bias
   came up at 1.1 us (``supply_ramp`` bench, tt). The detector node ready_det means "not
   ready" when high, but it starts at 0 V and its only pull-ups are the two 0.3 um x 20 um
   reference devices, which cannot follow a fast ramp. release_det had the same fault, so the
   kick stayed disarmed at power-up. A 4 um x 4 um PMOS gate capacitor from each node to VDD
   now carries it up with the supply. BIAS_READY then rises once, at 1.20 V (tt), 1.08 V
   (ss_cold) and 1.30 V (ff_hot), and CLK_OUT stays low before it. Scratch runs at tt gave
   the same with a 100 ns ramp. With a 10 us ramp BIAS_READY rises once at 0.73 V, because
   the replica current has passed its threshold by then, which is below the operating range.

Kick overshoot
   The kick's edge on VP pulled REPL and the mirror drains below ground, so the kick ran on to
   three times its level. A small pre-bias on REPL and clamps on the long devices' drains
   hold them.

Mirror ratios in weak inversion
   A 4 um copy of a 1 um diode gave 5.4 times the current, not 4. Every copy is now made of
   identical unit devices. The 2 um PD switches put 0.27 % sigma between source and leg, so
   they are now 8 um, and source to leg is 0.185 % sigma (60 seeds in a scratch run at tt).

Sequencer and measurement
-------------------------

d_cosim inputs
   An adc_bridge with a window between its low and high thresholds passes x to Icarus during
   a clock edge, and 0 to x to 1 counts as two posedges. The bridges use one threshold at
   VDD/2.

Run time with XSPICE
   XSPICE devices set trtol to 1, which doubled the run time of a scratch wake deck (91 s
   against 43 s). The wake bench sets ``xtrtol=7`` before ``tran``.

Timestep too small
   With a maximum step of 0.5 ns or more the whole macro stopped with "timestep too small" at
   comparator decisions, and the wake deck also failed at ff_hot with 0.25 ns. A trim run at
   ss_cold lost its operating point at code 28 in the same way. Every run now has a 1 Tohm
   ``rshunt``, which adds well under 1 nA to the power-down current.

Quoting in post commands
   signoff runs ``post`` through ``bash -c``, so an unquoted ``v(clk_out)`` was a shell syntax
   error. Node names in ``post`` and ``command`` strings are quoted.
