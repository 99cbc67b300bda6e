Design notes
============

Failures met while building the circuit, each with its cause and the fix now in the design.
Figures name the run that gave them and say whether they come from the schematic or the
extracted core.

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

Delay set the drift (second attempt)
   The first circuit's comparator took 5.27 to 5.65 ns at the three corners on the
   ``comparator`` bench as it is now (the core's leg current and timing capacitor on INP,
   5 pF on VREF), and that delay grew by about 0.8 ns from -40 C to 105 C. The loads and
   mirrors are now shorter (M3 and M4 2.5 um x 2.25 um, M5 and M6 1.4 um x 2.25 um, M7 to
   M10 1 um x 0.75 um), the tail has a seventh unit, and the regenerative stage and buffer
   were resized for speed. The delay is 3.61 ns (tt), 3.91 ns (ss_cold) and 3.80 ns (ff_hot),
   the offset 1.32 mV sigma (30 samples at tt, against 1.58 mV for the old sizes on the same
   bench), and each comparator draws 57.8 uA at tt and 67.3 uA at ff_hot (schematic). An
   eighth unit pushed the input pair out of saturation and raised the offset to 1.85 mV. The
   3 ns of the ``comparator_delay`` row needs about 85 uA a comparator at this offset (R3-3),
   so the row stays open. The faster comparator also loads the ramp more: at low INP its
   input pair carries the whole tail in triode, which adds about 100 fF, so the core period
   at tt moved only from 110.38 to 110.58 ns (``core`` bench, schematic).

Delay and offset together (third attempt)
   The third attempt spent about 21 uA more a comparator (10 tail units, 34 um input halves)
   on the schematic and gave either offset or delay, never both: 1.21 mV at 3.57 to 3.88 ns,
   or 2.86 to 3.00 ns at 1.52 mV (comparator bench, 30 samples at tt). The candidates, their
   figures and the scaling argument are in the record "Comparator delay and offset, third
   attempt", and both rows stand as out of reach. Four findings on the way matter for a next try. The regenerative NMOS
   pair is slow at ss_cold, where A and B balance near 0.30 V and its tail sits in triode
   (0.86 to 0.92 ns to split R1 and R2 against 0.39 ns at tt), and a PMOS pair with NMOS
   loads cut the ss_cold delay from 3.30 to 2.89 ns. Clamping A and B with NMOS diodes did
   not help, because the second stage waits on the difference current, not on the swing.
   Wider PMOS mirrors load A, B, E and F, and narrow long ones push M5B and M6A out of
   saturation (gain down to 3.7 V/V at ss_cold). Adding devices moves the seeded draws from
   one device to the next, so with nine tail units the offset from threshold spread alone
   fell from 1.43 to 1.375 mV while the 30 samples gave 1.79 mV. A candidate should reach
   about 1.05 mV on the threshold breakdown before it is judged on the row. The larger input
   pair also adds about 50 fF to the ramp, the drift's largest term. Offset cancellation in
   each ramp's reset phase is the likely way to both rows, and it is a new circuit.

Input capacitance over temperature
   The ramp is not set by the timing capacitor alone. On the ``comparator`` bench (10.3 uA
   into the capacitor and reset switch, tt, 1.08 V) the slope is 6.29 mV/ns at -40 C,
   6.10 mV/ns at 27 C and 5.97 mV/ns at 105 C, and 6.655 mV/ns at all three with the
   comparator's input moved off the ramp (scratch runs of the same deck). The comparator adds
   90 fF at -40 C and 177 fF at 105 C. While INP is low, M1A and M1B carry the whole tail
   with only about 0.1 V across them, so they sit in triode and their gate-drain capacitance
   lands on the ramp, more so at 105 C where the PMOS threshold is lower. With the delay this
   makes release-to-decision time 50.88, 52.03 and 52.99 ns at -40, 27 and 105 C (1.2 V),
   about -300 ppm/K, the largest drift term. Lower-voltage loads keep the pair saturated:
   M3 and M4 at 5 um x 1.125 um (mirrors and M20 in proportion) gave 49.25 to 49.72 ns over
   the same range, but the offset rose to 1.82 mV sigma (30 samples), and 4 um x 1.5 um gave
   49.48 to 50.58 ns at 1.54 mV. Both were left out, because mismatch_spread has only about
   30 % of its limit to spare (0.47 % sigma/mean, 29 samples of the ``mc`` bench, schematic).

Drift breakdown
   At code 16 and tt the drift bench gave +1.61 % (-40 C, 1.08 V), +3.14 % (-40 C,
   1.32 V), -3.24 % (105 C, 1.08 V) and -2.07 % (105 C, 1.32 V) on the schematic core with
   the new comparator and the rhigh share, against +1.4, +2.8, -4.3 and -3.2 % for the first
   circuit. The terms, each from its own run:

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15 15 15

      * - Term (run)
        - -40 C, 1.08 V
        - -40 C, 1.32 V
        - 105 C, 1.08 V
        - 105 C, 1.32 V
      * - R16 with the rhigh share, +22 ppm/K (trim_resistor alone)
        - -0.1 %
        - -0.1 %
        - -0.4 %
        - -0.4 %
      * - C, cap_cmim at +3.6 ppm/K (kit figure)
        - 0.0 %
        - 0.0 %
        - 0.0 %
        - 0.0 %
      * - ramp with the comparator's input and delay at a fixed 10.3 uA (comparator bench,
          release to decision, 52.03 ns at 27 C and 1.2 V)
        - +2.0 %
        - +2.4 %
        - -1.8 %
        - -1.9 %
      * - rest: loop gain, mirror, latch, reset and supply (drift bench less the terms above)
        - -0.3 %
        - +0.8 %
        - -1.0 %
        - +0.2 %

   Without the rhigh share R16 would add -1.4 % at 105 C and +0.8 % at -40 C. The ramp term
   is mostly the comparator's input capacitance (see below), which the faster comparator
   did not reduce. The rest carries most of the supply coefficient, about +1 % from 1.08 to
   1.32 V, from the latch, reset and driver delays and the bias. The extracted core adds
   delay on top. On the extracted core the drift is 3.20 % at tt and 3.05 % at ff_hot
   (``drift`` bench, ``signoff sim`` at each corner) and 3.43 % at ss_cold (sign-off run
   before the bond wire's 1 nH was dropped), each worst at 105 C and 1.08 V except ff_hot,
   worst at -40 C and 1.32 V. The row's 4 % is met at every corner, but the design's aim of
   3 %, which keeps a quarter of the limit, is not. The next step is the comparator's input
   capacitance, by an input stage whose pair stays saturated at low INP without the offset
   cost of the lower-voltage loads tried here.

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

Windows from the deck's own BIAS_READY
   The whole-macro windows were fixed at 1.8 to 3.0 us. The loop settles with a time
   constant of about 110 ns after BIAS_READY, and at ss, 1.08 V, 105 C the resistor top is
   still 4.8 % low 235 ns after it, so a fixed window that opens too early reads a drift point
   slow. Each run of the osc, mc, drift and trim benches now stops at BIAS_READY (``stop
   when``), again 0.6 us later where the window opens, and once more after an estimate of
   the window's length made from two periods measured in the 0.4 us before it. The osc
   window holds about ten periods (at least 8 are required), and the mc and drift windows
   four or five (at least 4), because periods within a settled run differ by under 0.01 %. The
   measurement takes BIAS_READY as its last rise through VDD/2 after which it stays high,
   and fails with no figure when there is none, when a window would open earlier than 0.6 us
   after it, or when it holds too few periods. The first osc run at ss_cold gave no figure,
   because two periods did not fit into the 0.3 us first used for the estimate.

   Every shortened window was checked against the bench as it was (commit a332ab9, fixed
   1.8 to 3.0 us window, same circuit, ``signoff sim`` with ``-j 1``, extracted core):

   =====================================  ===========  ===========  ==========  ==========
   Bench and point                         old (MHz)    new (MHz)    old duty    new duty
   =====================================  ===========  ===========  ==========  ==========
   osc, tt                                 9.99489      9.99507      50.068 %    50.068 %
   osc, ss_cold                            8.42697      8.42695      50.093 %    50.094 %
   osc, ss, 1.08 V, 105 C                  8.08527      8.08510      50.093 %    50.093 %
   mc, tt, sample 1                        9.94760      9.94749      50.040 %    50.040 %
   mc, tt, sample 2                        9.98991      9.98990      50.266 %    50.265 %
   drift at ss_cold, 105 C, 1.08 V point   8.08527      8.08510
   =====================================  ===========  ===========  ==========  ==========

   The largest difference is 0.0021 % in frequency and 0.001 points in duty cycle. The
   drift bench at ss_cold gave 3.4331 % before and 3.4363 % after, and each of its five
   points agreed within 0.0022 %. The osc runs took 86 s against 123 s at tt, and the two mc
   samples 122 s against 240 s. The 0.2 ns step limit stays.

   The drift window was then cut from about ten periods to four or five, and checked against
   the ten-period deck on the circuit of this commit (``signoff sim signoff/wake_osc.toml
   drift``, extracted core, both decks at once). At tt the figure went from 3.1623 % to
   3.1606 % and at ss_cold from 3.3343 % to 3.3348 %. The largest difference at any point
   was 0.002 % (9.5817 against 9.5819 MHz at tt, 105 C, 1.08 V). The runs took 5.6 and
   6.4 minutes against 7.7 and 8.0.

Drift deck file names
   ngspice read ``clk_$name.txt`` as a variable named ``name.txt``, so no point wrote its
   file. The deck writes ``clk_{$name}.txt``. A vector made before a ``tran`` is not seen
   after it, because each ``tran`` makes a new plot, so the loop sets VDD/2 again after each
   run.

Trim search in three runs
   The trim bench ran a binary search on the whole macro, five 3 us runs a corner. It now
   runs code 16, then a first guess from it, then the neighbour of that guess towards 10 MHz
   on a straight line through the two measured periods. The first guess takes each code as
   1.45 % of R16, scaled by the ramp's share of the period (about 0.9) and by 1.08, because
   the comparator delays grow with R as well. Without the 1.08 the search ran codes 16, 1
   and 2 at ff_hot, with 10 MHz 0.58 of a step past code 2, and stopped. The pick is the
   nearer of two adjacent codes around 10 MHz, an end code when 10 MHz lies beyond it, or
   the outer code of a pair when 10 MHz lies less than 0.4 of a step beyond it. In any other
   case the bench fails and lists the codes it ran. step_pct always comes from two adjacent
   codes that ran. At ss_cold it picked code 28 at 10.0254 MHz with a 1.632 % step, where
   the old search gave code 28, 10.0251 MHz and 1.628 % (old circuit). The 1.45 % follows the
   trim resistor and must change with it.

   In the clean-clone CI run of commit 09d58f1 the trim bench failed at ff_hot with a ramp
   share of -1.6. The window opened in the middle of a ramp, so the 90 % crossing was found
   on that ramp and the 10 % crossing on the next. The 90 % crossing is now taken after the
   10 % one. The bench then picked code 4 at ff_hot (10.058 MHz, 1.23 % step; ``signoff
   sim signoff/wake_osc.toml trim --corner ff_hot``, extracted core).

Events of the wake benches
   The wake benches time each event from the macro's own edges. A bench-side stimulus module
   (benches/wake_stimulus.sv) runs in the same Icarus process as the sequencer, because
   Icarus runs one simulation per ngspice process and a second d_cosim instance stopped the
   run. It drives PD through a dac_bridge with 100 ps edges and the kit inverter, and VREF
   through a dac_bridge with 20 ns edges and the 10 kohm source. The wake bench releases PD
   at 200 ns, gives a 20 ns PD pulse on the seventh CLK_OUT rise after CLK_VALID (after the
   six periods that first_period reads), and removes VREF on the second rise after CLK_VALID
   returns. The wake_mid bench gives its 20 ns pulse on the third CLK_OUT rise after
   BIAS_READY, while the sequencer counts. The wake_pulse bench gives a 120 ns pulse on the
   second CLK_OUT rise after CLK_VALID, long enough for the loop to lose its current, and
   times CLK_VALID and its first period after it. For the width sweep at the crossings,
   scripts/crossings.tcl builds the stimulus once for each width with ``iverilog -P`` and
   writes a copy of the deck that loads it, with the stop time stretched by the width. A second release inside the wake deck would have
   needed about 8 us at ss, 1.08 V, 105 C, so it has a deck of its own. BIAS_READY rises are
   counted on the saved samples, because signoff takes a ``meas`` that finds no edge as a
   failed run. In ``let`` lines a ``>`` is read as output redirection, so the decks use
   ``gt`` and ``lt``. wake_mid at ff_hot stopped with "timestep too small" at 3.38 us, after
   every figure had been measured, and now ends at 3.3 us, after the latest event (CLK_VALID
   near 2.8 us at ss, 1.08 V, 105 C).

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

Loop gain at hot (second attempt)
   The loop gain is 50.6, 51.4 and 48.0 dB at tt, ss_cold and ff_hot (worst code, code 31,
   ``vi_loop`` bench on the extracted core) and 33.7 dB at ss, 1.08 V, 105 C. At ff_hot the
   OTA's output NMOS reach a gm/gds of only 35 to 39 at any length at these currents. At
   the ss crossing, code 31 puts VP near 0.3 V and the output sink in triode. About 60
   single-stage resizings in scratch runs reached 49.6 to 50.5 dB at the crossing, but with
   54 to 61 degrees of margin, and restoring the margin needed 9.6 pF or more at VP, which
   made the kick too slow for the 600 ns start-up at ss_cold. A two-stage Miller OTA with
   feed-forward gave 76.9 to 94.2 dB with 70 to 86 degrees and the same offset, but its
   Miller capacitor coupled the kick's edge into the first stage, and start-up at ss_cold
   failed (714 ns, 218 mV at 1.2 us) while a near-identical variant passed. The OTA was
   left as it was. The next attempt needs the two-stage OTA designed together with the kick,
   or a wider source device in pmos_mirror to lift VP at the ss crossing.

rhigh share in R16
   R16 now has 1.36 kohm of rhigh (4.4 um x 4.2 um, 18.5 um2) in series with the rppd base.
   Its coefficient fell from +151 to +22 ppm/K from -40 to 105 C (trim_resistor alone at
   tt, scratch deck, temperature set after ``reset``). R16 is 25.93, 28.73 and 23.33 kohm at
   tt, ss_cold and ff_hot. The trim picks moved from 27 and 4 to 28 and 3 at ss_cold and
   ff_hot (``trim`` bench, schematic core), one code each, so the share stays at 5 %.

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

Ramp start (second attempt)
   Each ramp dips to -1.54 mV just after its reset switch opens (``core`` bench, extracted
   core, tt). Dummy devices on RAMP1 and RAMP2 in pmos_mirror, drain and source on the ramp
   and gate on the local complement of RST, were tried in scratch runs of the same bench:
   PMOS of 1, 2 and 4 um gave -1.33, -1.23 and -1.16 mV, and NMOS of 0.5, 1 and 2 um gave
   -1.38, -1.29 and -1.21 mV. The return falls off with size, so the dip is not the
   switches' charge alone. The other ramp's reset lands on the same edge and couples
   through 5.1 fF of wiring (about -1 mV for its 0.3 V step), and the schematic, which has no
   such wiring, still gave -1.73 mV. No dummies were kept. The offset is the same on every
   cycle, so it moves the frequency by about 0.5 %, which the trim takes up.

Ramp start (third attempt)
   Ammeters in series with every connection to RAMP1, in a scratch copy of the cells netlist
   of the core bench at tt, split the -1.60 mV dip by charge up to its bottom. The leg's
   steering PMOS M1R, whose gate is RST1 and whose drain is the ramp, gives -1.18 mV, the
   reset switch -0.45 mV, the wiring to RAMP2 -0.08 mV and other wiring -0.02 mV, while the
   comparator's input kicks back +0.13 mV. M1R has delivered all its charge while RST1 is
   still above 0.1 V and it is still off, so this is gate coupling, not the leg's release.
   The switch cannot drain it, because its time constant on 1.6 pF is far longer than the
   0.16 ns fall of RST1. The second attempt's dummies were driven by rst1_b, which crosses
   mid-supply just as the dip bottoms out, so most of their charge came too late. The
   cancelling charge has to come from the other ramp's reset line, which rises about a gate
   delay before this ramp's RST falls on the same latch edge. A 1.5 um x 0.13 um NMOS dummy on
   each ramp, drain and source on the ramp and gate on the other RST, gave +0.025 mV (tt),
   -0.009 mV (ss_cold) and +0.130 mV (ff_hot) on the core bench, but its drain and source sit
   at exactly the same voltage, and with it the model's core run at ss_cold and one seeded
   block run at tt lost their operating points (gmin and source stepping failed). Each ramp
   now has a cap_cmim of 1.14 um x 1.14 um (about 2 fF) from the other ramp's RST in
   pmos_mirror (C1C, C2C) instead. The ramp starts at -0.18 mV (tt), -0.003 mV (ss_cold) and
   -0.41 mV (ff_hot) (``signoff sim signoff/wake_osc.toml core``, extracted core), and the
   period on the core bench at tt is 113.36 ns against 113.70 ns in the CI run of 3cce4f4.

Mirror ratios in weak inversion
   A 4 um copy of a 1 um diode gave 5.4 times the current, not 4. Every copy is now made of
   identical unit devices. The 2 um PD switches put 0.27 % sigma between source and leg, so
   they are now 8 um, and source to leg is 0.185 % sigma (60 seeds in a scratch run at tt).

Detectors kept their state through a short PD pulse
   A 100 ns PD pulse in the middle of a wake-up at ss, 1.08 V, 105 C gave CLK_VALID 2.29 us
   after the release, with two BIAS_READY rises and the resistor top at 7 % of VREF at the
   first. The release detector (release_det) and the ready detector (ready_det) were
   returned to their power-down level only by their 0.3 um x 20 um references, so after the
   pulse the kick stayed disarmed and ready_det still held its running level. A 0.5 um
   PMOS on pd_b from VDD to each node (MRR, MRDR) now resets it within the pulse. The
   detectors' pull-down paths are open in power-down, so this adds no static current
   (434.4 nA at ff_hot, unchanged, ``pd`` bench with the old mirror, extracted core). The same deck then gives CLK_VALID 1.80 us after the
   pulse, one BIAS_READY rise and the resistor top at 78 % of VREF (scratch copy of the
   ``wake_mid`` deck with a 100 ns pulse, old mirror). The shortest PD pulse is 20 ns.
   released, release_ref, ready_hold, kick_gate and boost follow the detectors or have PD
   switches. The kick stop's node, the replica and the sense resistor did not, which the
   next runs found ("Kick stop held through a PD pulse").

Headroom at the slow, hot, low-supply crossing (third attempt at the loop gain)
   At ss, 1.08 V, 105 C and code 31 the old 16 um source needed VP near 0.3 V to carry the
   largest current, so the OTA's output sink left saturation, the loop gain fell to 33.7 dB
   and the resistor top settled at 289.9 mV. The source MS, the legs M1 and M2 and the
   replica MR are now 2.5 times wider at the same 7 um length and ratio (40 um and
   9.375 um). The replica has to follow, because it sets VBP and the detectors' thresholds.
   In a scratch operating point at that crossing VP is 0.465 V, 168 mV above the knee of the
   composite sink (its degeneration and its lower device) and 85 mV above the saturation
   voltage of its upper device alone. Meeting 150 mV against the upper device alone would
   need about 64 um (scratch runs: 47, 108 and 145 mV at 32, 48 and 64 um). The plan's 50 dB
   loop gain is now met everywhere it was run (``vi_loop`` bench, extracted core, worst of
   codes 0, 16 and 31, before the kick taper below): 54.8 dB at tt, 55.7 dB at ss_cold,
   51.8 dB at ff_hot, 51.2 dB at ss, 1.08 V, 105 C, 50.4 dB at ff, 1.08 V, 105 C and 57.4 dB
   at ff, 1.32 V, -40 C. The first two attempts reached 48.0 dB at ff_hot (OTA resizing and
   a two-stage OTA, above).

Phase margin with the wider source
   With the wider mirror and 6 pF at VP the margin at ff, 1.32 V, -40 C fell to 59.7 degrees
   at code 0. The VP capacitor is now 66 um x 66 um (6.5 pF), which gives 60.7 degrees
   there and 64.3 to 68.6 degrees at the three corners (``vi_loop`` bench, extracted core,
   the last three also in the clean-clone CI run of 3cce4f4). 7.35 pF gave 62.1 degrees but
   slowed the kick so much that BIAS_READY came 614 ns after release at ss, 1.08 V, 105 C
   (scratch runs of the ``vi_loop`` and ``startup`` benches).

Kick overshoot with VREF at 0 V
   With the wider source, BIAS_READY rose with VREF at 0 V at ff_hot (``startup`` bench,
   ``ready_without_vref``). The kick pulled the resistor top to 156 mV, about half the
   running current, before its taper cut it off, and with VREF at 0 V the OTA's input pair
   has no headroom left (the tail sits at about 0.6 V and both drains near 0.57 V), so it
   barely pulls VP back up. The ready detector then crossed within about 300 ns. The old
   source gave less current for the same overshoot of VP. The taper now has six replica
   copies instead of four, so it starts at two thirds of the current it did, and the peak is
   120 mV (scratch deck of the startup bench at ff_hot; 129 and 124 mV with one weak
   reference fewer or a 1.5 times longer kick resistor). The kick then ends later at every
   corner: BIAS_READY after release is 393, 518 and 310 ns at tt, ss_cold and ff_hot, and
   630 ns at ss, 1.08 V, 105 C, against 344, 456, 267 and 567 ns with four copies
   (``startup`` bench, extracted core, worst code). Eight copies gave 438, 603, 356 and
   680 ns.

Kick stop sensed from the current
   The taper ends where the replica current equals the weak PMOS references, and those are
   about 2.1 times stronger at ff, 1.32 V than at ss, 1.08 V (0.597 against 0.279 uA in a
   scratch operating point), while the ready threshold, an NMOS Vgs over rppd, barely moves.
   The six copies that ff_hot needed therefore ended the kick at about 28 % of the final
   current at ss, 1.08 V, 105 C, and the OTA took about 350 ns to slew the rest. A stop
   sensed like the ready detector replaces three of the copies: MSK (16 um x 1 um, four
   times MSP, on sense_bias) drives RKS (rppd 0.5 um x 550 um), and MKT (16 um x 5 um) on
   that node pulls kick_gate to kick_src. MSK is off in power-down, so there is no new static
   path. BIAS_READY now comes 340, 445 and 301 ns after release at tt, ss_cold and ff_hot,
   and 562 ns at ss, 1.08 V, 105 C (``startup`` bench, extracted core, worst code, code 0).
   With VREF at 0 V the resistor top peaks at 129 mV at ff_hot and 153 mV at ff, 1.32 V,
   -40 C, and ready_det stays at 0.87 and 0.86 V against its 0.66 V trip (scratch runs).
   The sense copy costs about 4.2 uA of running current (199.1 uA at tt) and 5 nA of
   power-down current (445.7 nA at ff_hot).

   Tries on the way. More VBP boost (MBS at 0.6 um x 4 um, 0.3 um x 5.5 um and 0.3 um x
   8 um) slowed the start to 704, 670 and 743 ns, because at a low resistor top the OTA's
   input pair has no headroom and the extra tail current pulls VP back up. A 1x sense copy
   into a long rppd gave 475 ns at the crossing, but with VREF at 0 V the resistor top
   reached 194 to 219 mV at ff_hot and BIAS_READY rose, since the node's capacitance set
   the delay. Fewer copies or a wider MKT were faster at the crossing (507 to 547 ns) but
   left too little margin with VREF at 0 V at ff, 1.32 V, -40 C (up to 178 mV, BIAS_READY
   rising with one copy).

Kick stop held through a PD pulse
   A 120 ns PD pulse while running gave CLK_VALID 2.64 us after the pulse at ss, 1.08 V, 105
   C and 2.03 us at ff_hot (``signoff sim`` of the ``wake_pulse`` bench on c1c2243, before
   the fix, extracted core). kick_sense, the gate of MKT, had no PD switch. In power-down MSK
   is off and the node drains only through RKS from MKT's 80 um2 gate, which takes a few
   hundred ns, so at the end of the pulse it still sat at 0.71 V (ss, 1.08 V, 105 C) and 0.82
   V (ff_hot), against 0 V after a long power-down. MKT then tied kick_gate to kick_src at
   the release, the kick barely ran, and the OTA slewed VP on its own, so BIAS_READY came 1.0
   to 1.4 us after the pulse instead of 0.3 to 0.55 us. The 20 ns pulses of the wake and
   wake_mid benches are too short for the loop to lose its current, and every other bench
   starts from a long power-down, so none of them showed it. REPL (0.24 and 0.12 V against
   0.01 V, held by the MF diode and the pre-bias), pre_bias (0.66 and 0.65 V against 0.34 and
   0.40 V) and the sense taps were also left above their power-down level (scratch copies, on
   c1c2243, of the ``wake_pulse`` deck with every bias_start node saved).

   A minimum-length NMOS on PD now clears each of these nodes: 1 um on kick_sense (MKSR) and
   0.3 um on REPL (MRPD), pre_bias (MPBD) and sense_top (MSTR), which clears sense_tap
   through RS1. Every other path into these nodes is off in power-down, so there is no new
   static current (``pd`` bench at ff_hot, extracted core: 446.0 nA in the CI run of f1caed5
   against 445.7 nA in that of f81f5ac). At the end of a 20 ns pulse kick_sense and both
   sense taps are within 5 mV of ground, REPL is at 0.01 to 0.05 V and pre_bias at 0.03 to
   0.15 V, at ss, 1.08 V, 105 C, at ff_hot and at ff, 1.32 V, -40 C, and MPBS lifts pre_bias
   to VDD within 5 ns of the release (scratch copies of the ``wake_pulse`` deck with the
   bias_start of 1d00973, the extracted core and the stimulus built for 20 ns). Without MSTR
   the sense taps were still at 0.39 and 0.41 V at the end of a 20 ns pulse at ss, 1.08 V,
   105 C, close to MRD1's threshold, although the wake times were the same within 6 ns. VP
   and VBP are left to MUP and MUB, which take about 100 ns, so after a 20 ns pulse VP has
   risen only part of the way (from 0.50 to 0.65 V at ss, 1.08 V, 105 C, from 0.82 to 1.13 V
   at ff_hot). The kick starts from there, and CLK_VALID then follows every pulse width about
   as it follows a long power-down (table in "Crossings").

Trim centre
   A 5-bit linear trim spans R0 / R31 = 1 + 31 R_u / R31. With R_u at 1.45 % of R16, R31 is
   0.7825 R16 and R0 is 1.232 R16, a span of 1.574 in resistance, and the delays, which do
   not scale with R, shrink it in frequency. At code 16 the two crossings give 8.08 MHz
   (ss, 1.08 V, 105 C) and 12.47 MHz (ff, 1.32 V, -40 C), so hitting 10 MHz at both would
   take a frequency span of 1.543, while the trim gives 1.518. freq_trimmed only needs
   1.543 x 9.8 / 10.2 = 1.483, so both ends can be reached within the row if the centre
   moves down. base_length and unit_length were both scaled by 1.0135 (146.65 um and
   2.77 um), which keeps R_u at 1.45 % of R16 and puts code 16 at 9.895 MHz at tt. Code 0 then
   gives 10.124 MHz at ff, 1.32 V, -40 C and code 31 gives 9.959 MHz at ss, 1.08 V, 105 C
   (``osc`` bench with ``--at code=N``, extracted core, before the kick taper change), a
   margin of 0.75 % and 1.6 % to the row's ends. Centring both margins would put code 16 near
   9.855 MHz, but that moves ss_cold's pick to code 29, the edge of trim_code_margin.

   Both DR-8 rows cannot hold at the two crossings with a linear trim. The period is
   2 C R + 2 t_d, so one code changes the period by 2 C R_u, and the step at code 29 is
   2 C R_u / T29. Codes 2 to 29 then span T2 / T29 = 1 + 27 x (step at 29) in frequency,
   at most 1 + 27 x 0.017 = 1.459 with trim_step's 1.7 %, while the crossings need 1.543
   (1.54 from the model's code 16 at both, 8.03 and 12.37 MHz, in the trim runs at the
   crossings). The three recorded tries are the rhigh share sized for the trim (R3-1), the
   centre moved down (R4-6, above) and the unit kept at 1.45 % so that trim_step holds at
   every corner. freq_trimmed, the specification's row, holds at both crossings, with codes
   31 and 0.

Crossings
---------

Each block's shortest bench was run once at the crossings of process, supply and
temperature, outside CI, by ``tclsh scripts/crossings.tcl -jobs 8`` on commit 1d00973. It
writes a configuration with the specification's corners, the two extra resistor and
capacitor corners, and the project's benches, and calls ``signoff sim
build/crossings/crossings.toml comparator vi_loop startup core osc pd [trim wake wake_mid
wake_pulse and the width sweep] --corner CORNER --at NAME=VALUE --samples 0``. Every run
uses the extracted core. The whole script took 15.1 minutes and 68 CPU-minutes on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - ss, 1.08 V, 105 C (``--corner ss_cold --at temp=105``)
     - ff, 1.32 V, -40 C (``--corner ff_hot --at temp=-40``)
     - ff, 1.08 V, 105 C (``--corner ff_hot --at vdd=1.08``)
   * - frequency at code 16
     - 8.031 MHz
     - 12.383 MHz
     - 11.648 MHz
   * - trim pick (frequency, step, model error)
     - code 31 (9.976 MHz, 1.52 %, 0.026 %), outside 2 to 29
     - code 0 (10.159 MHz, 1.09 %, 0.059 %), outside 2 to 29
     - not run
   * - V-to-I loop gain, worst code
     - 51.2 dB
     - 57.4 dB
     - 50.4 dB
   * - phase margin, worst code
     - 71.5 deg
     - 60.7 deg
     - 69.3 deg
   * - BIAS_READY, worst code
     - 561 ns
     - 234 ns
     - 366 ns
   * - resistor top 1 us after release, worst code
     - 295.6 mV
     - 299.9 mV
     - 299.3 mV
   * - PD release to CLK_VALID, first period
     - 1.749 us, 0.002 %
     - 1.021 us, 0.002 %
     - not run
   * - CLK_VALID after a 20 ns PD pulse while running, during a wake-up
     - 1.689 us, 1.691 us
     - 0.979 us, 0.979 us
     - not run
   * - CLK_VALID after a PD pulse of 40, 70, 120, 250, 500 and 1000 ns while running
     - 1.673, 1.712, 1.748, 1.755, 1.754 and 1.752 us
     - 1.015, 1.024, 1.025, 1.025, 1.024 and 1.024 us
     - not run
   * - comparator delay
     - 4.79 ns
     - 3.01 ns
     - 3.88 ns
   * - running current
     - 170.4 uA
     - 244.0 uA
     - 237.2 uA
   * - power-down current
     - 39.7 nA
     - 9.0 nA
     - 387.8 nA

After every pulse width the first valid period is within 0.005 % of the settled period, and
after both 20 ns pulses BIAS_READY rises once, with the resistor top at 0.84 (ss, 1.08 V,
105 C) and 0.81 (ff, 1.32 V, -40 C) of VREF. The width sweep runs the wake_pulse deck with
the stimulus built for each width. With typical transistors, wcs resistors and bcs
capacitors (``--corner tt_rwcs_cbcs``) code 16 gives 9.868 MHz, the loop gain is 55.5 dB and
the margin 64.8 degrees, BIAS_READY comes at 329 ns, the comparator delay is 3.56 ns and the
running current 182.7 uA. With bcs resistors and wcs capacitors (``--corner tt_rbcs_cwcs``)
the figures are 10.159 MHz, 54.1 dB, 68.5 degrees, 352 ns, 3.66 ns and 219.7 uA. The trim
bench was not run at these two.

Every block works at all five crossings, and freq_trimmed, model_agreement and
bias_regulation hold at both trim crossings. The trim needs codes 31 and 0 there, which
trim_code_margin does not allow (design notes, "Trim centre"), and these cases stand in
signoff/pending under ``crossing:`` keys. The comparator delay misses the plan's 3 ns at
every crossing, as it does at the three corners.

Layout of osc_core
------------------

osc_core is drawn by layout/osc_core.tcl with the kit's Magic device generators. The two
comparators are one layout placed twice in the same orientation, at x = -13.5 um and
+13.5 um about the core's axis, with the timing array above them and a column of VREF
decoupling units on each side. The placement, top to bottom in the comparator, is:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Placement
   * - MT1 to MT7, MTS
     - tail row with a dummy at each end (MDT2 on TAILS, MDT1 on TAIL), MTS on its left; INP
       comes down the axis
   * - input quad
     - upper row M1A x4 then M2A x4, lower row M2B x4 then M1B x4, dummies (MDQ) at the row
       ends, INP and INN tracks in the channel between the rows
   * - quad diagonals
     - INP: M1A upper left with M1B lower right. INN: M2A upper right with M2B lower left
   * - M3, M4
     - one row, M3 M3 M4 M4 (1.25 um fingers), dummies
   * - M6A, M5B and M5A, M6B
     - two rows, M6A M6A M5B M5B and M5A M5A M6B M6B (0.7 um fingers), dummies
   * - M7 to M10
     - one row, M7 M7 M8 M8 M10 M10 M9 M9 (0.5 um fingers), dummies (MDL)
   * - regenerative stage
     - M20, the M11 and M12 row, M21 side by side, then M13 M22 M23 M14 in one row
   * - output buffer
     - M16 M15 with M19 beside them, then M17 M18, then M25 M24
   * - C1, C2
     - 4 x 6 array of 16 um units at a 20 um pitch with a ring of dummy units, B B A A over
       A A B B (A is C1), each pair of units joined by a short TopMetal2 link
   * - reset switches
     - beside each ramp line, above its comparator
   * - RAMP1, RAMP2
     - straight down each comparator's axis from the array, mirror images of each other

Every pair in the comparator is mirrored about its axis with dummies. The NMOS rows' dummies
are shorted to VSS, their end net, and LVS drops them. The PMOS rows end on TAIL or TAILS,
so their dummies have gate and outer stripe on the ring at VDD: each is off, with its drain
on the end net, and the comparator schematic carries them as MDT1, MDT2, MDQ and MDL. M3 and
M4 take a row of their own, because a generator row has one finger width. The ramps' wiring
is 30.01 and 30.14 fF, and each couples 5.13 fF to the other (extraction of the drawn core).

Wiring slowed the comparator
   The first drawing put 50.8 and 41.1 fF of wiring on RAMP1 and RAMP2, 26 fF on D1 and D2
   and 5 to 7 fF on A, B, R1, R2 and X. The ``core`` bench at tt gave a period of 118.2 ns
   on the extracted core against 108.3 ns with its wiring capacitors removed and 110.2 ns for
   the schematic. The later stages run at a few uA, so each fF on them costs tens of ps.
   The second drawing keeps those nets short and off the wide supply lines, gives both ramps
   mirrored routes, and joins the capacitor bottom plates with narrow straps. The period is
   113.81 ns against 110.57 ns for the schematic (+2.9 %), with A and B at 1.56 fF, R1 and R2
   at 3.2 fF, D1 and D2 at 19.6 fF and the total wiring down from 528 to 368 fF.

Model
-----

The model (model/wake_osc_model.sv) gives each half period as the ramp time at the leg current
that the V-to-I converter sets for the code, plus the comparator, latch and reset delay. Its
parameters come from block runs that the trim and model benches make at their own corner
(scripts/model_blocks.tcl): the trim table from the resistor alone, the leg ratios, resistor top
and loop gain from the converter's operating point with the legs held at VREF/2, and the
effective C and delay of each ramp from the core at the leg currents of codes 0, 16 and 31
(benches/model/core_fit.sp). The core runs keep the real mirror, its 6.5 pF and bias_start, so
that the comparators get the tail current of each code, with the source device as a diode on a
bench current. C rises with current (1.715, 1.733 and 1.752 pF at tt) and the delay falls with
slope (5.41, 4.87 and 4.34 ns), each fitted as a quadratic in the log of current or slope.

Agreement
   The trim bench's model error is -0.014 % at tt (code 17), -0.003 % at ss_cold (code 28)
   and +0.046 % at ff_hot (code 3), and +0.024 % and +0.060 % at the two trim crossings
   (``signoff sim signoff/wake_osc.toml trim`` at each corner and with ``--at temp=105`` and
   ``--at temp=-40``, extracted core, on the circuit with the sensed kick stop and the ramp
   start capacitors).

Leg current during the ramp
   The first version took C against the leg current read by ammeters between the legs and
   the ramps in the core runs, and it was 0.23 to 0.26 % fast at the three corners. A scratch
   copy of the trim deck at code 17, tt, with the same ammeters in the macro showed why. Its
   effective C (1.7267 pF) and delay (4.821 ns) matched the model's, but the leg current over
   the middle of each ramp was 11.555 uA against the model's 11.588 uA. The model takes the
   leg current as the DC mirror ratio times the resistor current, and in the running circuit
   every leg switch disturbs VP, so the steady part of each ramp runs about 0.3 % below the
   DC copy. The core runs show the same deficit (their ammeter current was 0.9996 of the
   source current, against a DC ratio of 1.0019 for the mirror driven as a diode). C is now
   taken against the diode-driven mirror's DC leg current (its own block run,
   benches/model/mirror_diode.sp), so the deficit sits in C, as does the 2 fF that the ramp
   start capacitors draw, and the error fell to the figures above.

Terms the model lacks
   It has no supply term, because the block runs are made at the corner's supply alone. Its
   resistor top comes from code 16, while the loop gain falls at the ends of the trim: at
   ss, 1.08 V, 105 C and code 31 the running resistor top is 299.56 mV against the model's
   299.71 mV (0.05 %). Its mismatch population draws the two leg ratios independently, while
   the legs share their source device in the circuit. The population's 3-sigma spread at
   code 16 is 1.42 % (2000 draws from sigmas of 30 seeded block runs, model bench at tt),
   against 3 x 0.525 % = 1.58 % from the transistors' 30 samples (mc bench, both in the CI
   run of f1caed5). The block runs give a comparator offset of 1.65 mV sigma, above the
   comparator bench's 1.32 mV, because they bias the comparators from the converter's VBP
   and their seeded draws fall on other devices. The seeded draws move whenever devices are
   added: the four PD clears in bias_start took the transistors' spread from 0.449 % to
   0.525 % sigma/mean and the model's from 1.51 % to 1.42 % 3-sigma (CI runs of f81f5ac and
   f1caed5).

Vectors named like nodes
   The first core run took its ramp time into a vector named ramp1. ngspice keeps node
   voltages as vectors of the node's name, so v(ramp1) then read that number, and every later
   crossing failed. Vectors in the block decks take other names (length1).

Output lines split by notes
   ngspice writes its notes (gmin stepping) to stderr, and with both streams in one log a
   note landed in the middle of "r_trim_27 = ..." at 105 C. Each block run writes stdout and
   stderr to files of their own, and both are searched for errors.

Icarus 13 limits
   A ``case`` on a string and a typed string parameter passed on by name to an inner instance
   both fail in Icarus 13 (wrong comparisons at run time, and "Unable to bind variable"). The
   parameter reader uses ``if`` chains and untyped parameters.

Trimmed temperature
   After one trim at 27 C the model moves by 2.26 % at tt, 2.48 % at ss and 2.66 % at ff
   over -40 to 105 C (model bench, CI run of f1caed5), against the stretch row's 1.5 %. The frequency falls steadily with temperature, about -340 ppm/K, the same
   coefficient as in the drift breakdown above.

Period jitter
   The jitter bench estimates 51.2 ps rms at tt, 56.9 ps at ss_cold and 46.9 ps at ff_hot
   (``signoff sim signoff/wake_osc.toml jitter``, extracted core), against the stretch row's
   30 ps. At tt the two ramps are 71 % of the period variance, the two comparators 27 % and
   VREF 2 %. Within a ramp, the leg mirror device (40 um x 7 um in moderate inversion) gives
   56 % of the current noise, the source device copied through the loop 12 %, the leg's PD
   switch 7 %, the OTA's input pair about 8 % and the trim resistor about 3 % (scratch
   breakdown by device). For white channel noise at a fixed ramp time the timing variance
   goes as gm/Id over the current, so a larger overdrive in the legs and the source, or more
   current with more capacitance, would lower it. The circuit was left as it is.

Sequencer and measurement
-------------------------

Sequencer bench hung on a bad parameter file
   The model's clock started at time 0 with zero half periods when its inputs let it run
   before the parameter file was read, so a file that the reader stopped with ``$fatal``
   left vvp looping at time 0. The bench holds PD and BIAS_READY unknown for the first
   1 ns, and the model waits until both half periods are positive.

Power grid on a small core
   A 30 um core stopped the platform's power grid with PDN-0185, because its TopMetal1
   stripes did not fit. The flow uses a 100 um die with a core of about 60 um, which the 16
   cells and the clock tree buffers fill to about 13 %.

Hold after the clock tree
   Once the tree was built, ``ready_sync[1]/D`` missed its hold margin (0.075 ns against
   0.1 ns). The repair step after the tree adds one hold buffer there.

Density rules on the sequencer block
   The kit's maximal KLayout deck on the routed 100 um block reported 15 violations, every
   one a whole-chip density or 800 um window coverage rule (Activ, GatPoly, Metal1 to
   Metal5, TopMetal1 and 2). These rules hold for the chip after its fill, and the stock flow
   has no Activ or GatPoly fill, so the flow script runs the deck with
   ``densityRules=false``. Every other rule is clean (``flow`` bench, 0 violations).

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

Bond wire inductance and the solver
   With the extracted core, whole-macro runs stopped now and then with "timestep too small"
   at vdd_r, the node between the bond wire's 1 ohm and 1 nH: mc samples 3, 5 and 24, the
   drift bench at tt and one trim code at ff_hot, in two sign-off runs. A 30 ohm damping
   resistor across the inductor and 1 pF on the supply pin each cleared one sample but not
   the next. The fixture then kept the wire's 1 ohm and 1 pF of pad and die capacitance and
   dropped the 1 nH, which at about 1 mA/ns of supply current edges moves VDD by about 1 mV.
   In the clean-clone CI run of the osc_core commit, mc samples 3, 5 and 18 still stopped,
   now at VDD, so the inductor was not the cause.

   What was traced, and what is still open. Sample 3 was rerun alone with ngspice on its own
   deck: it stopped at 1.249 us, during comparator 2's decision, with VDD at 1.1998 V and no
   node outside the rails. Any one change let it finish: no ``cshunt``, ``cshunt=1e-15``, no
   ``rshunt`` and ``cshunt``, ``reltol=1e-3``, the trapezoidal method, no 1 pF on VDD, or the
   coupling capacitors under 0.01 fF left out. On four decks that stopped with the second
   setting below, ``itl4=100`` stopped at the same time points, so the Newton iteration does
   not converge there at any step size, and more iterations do not help. Each setting then
   moved the failure to other decks, in three whole sign-off runs of the spec rows on the
   same circuit:

   =============================================  ==============================================
   Solver settings (with ``itl1/itl6=1000``,        Runs that stopped with "timestep too small"
   ``noopiter``, ``reltol=1e-4``)
   =============================================  ==============================================
   gear, ``rshunt=1e12``, ``cshunt=1e-16``          mc samples 3, 5 and 18 at tt (CI run of the
                                                    osc_core commit)
   gear, ``rshunt=1e12``                            wake at tt and ss_cold, trim code 12 at tt,
                                                    supply_ramp at ff_hot (clean-clone CI run)
   trapezoidal, ``rshunt=1e12``                     drift at ss_cold and ff_hot, osc at ff_hot
                                                    (``signoff run --only spec``)
   gear without ``rshunt``                          startup and trim lose the operating point at
                                                    ss_cold (``signoff sim``)
   =============================================  ==============================================

   Each transient stop names VDD (or gives no cause, in the wake deck with the Icarus
   sequencer). The failing decks were rerun with ngspice alone. With the supply pin tied
   straight to the source (no 1 ohm) all seven finished. With 100 pF in place of 1 pF on the
   pin, one of seven still stopped. With KLU in place of Sparse 1.3, the drift deck at ff_hot
   (trapezoidal method) stopped at the same time point and the wake deck at ss_cold lost its
   operating point. A maximum step
   of 0.1 ns finished the four decks it was tried on, at twice the run time. The supply pin
   has to stay behind a real source impedance (specification), and twice the run time of the
   whole-macro benches would take CI's 14 minutes to about 26, an estimate that was not run,
   against its 30-minute limit, so neither is taken. Since any small change also lets a single
   failing deck finish, a few decks that finish prove little; only a whole run with no stop
   does.

   The dummies. The extracted core had 16 PMOS dummies whose drain, gate and source were
   all on a comparator's TAIL or TAILS, with their body on VDD, so their Vds was exactly zero
   in every run. Re-tying their gates and sources to VDD in the extracted netlist let all 30
   mc decks of the first setting finish (scratch run, ngspice alone), where 3 had stopped.
   The layout now draws them that way: each PMOS row's end dummies have gate and outer
   stripe on the ring at VDD, and the comparator schematic holds them (MDT1, MDT2, MDQ, MDL)
   for LVS. osc_core then passes DRC and LVS (``signoff run signoff/osc_core.toml --only
   drawn``), and with the first setting all 30 mc samples finish at tt: 0.510 % sigma/mean
   and 49.64 to 50.50 % duty (``signoff sim signoff/wake_osc.toml mc --corner tt --samples
   30``, extracted core). That a zero-bias device is the cause is not shown by this: a change
   to the netlist can move the failure, as every other change did. Only a whole run with no
   stop counts. The clean-clone CI run of commit 08b3332, which draws the dummies this way,
   is that run: every bench at every corner finished, with no "timestep too small", and both
   mismatch rows are met (0.510 % sigma/mean against 0.667 %, 49.64 to 50.50 % duty). The
   change cost power-down current: 434.4 nA at ff_hot in that run, against 391.6 nA from
   the same pd bench at ff_hot on commit 970251a, before the change (``signoff sim
   signoff/wake_osc.toml pd --corner ff_hot``, extracted core). Each dummy is an off PMOS
   from VDD to TAIL or TAILS beside the PD switch. The limit is 500 nA.

   After the repairs of the drawn core's review (wider mirror, PD resets, new windows), the
   clean-clone CI run of commit 09d58f1 stopped once with the same fault: mc sample 18 at
   1.002 us, at VDD. Its deck was rerun alone with ngspice. It stopped at the same time
   point as it is, and with ``maxord=2``. It finished with ``cshunt=1e-15``, with
   ``reltol=5e-5`` and with ``gmin=1e-13`` (the default is 1e-12). gmin is taken, because
   at 1e-13 S across each junction it moves no node by a measurable amount, while 1 fF more
   on every node would load the comparator's internal nodes. One deck that finishes proves
   little, so the setting stands on the whole CI run that followed, of commit 3cce4f4, in
   which every run finished (README). Against the run of 09d58f1 on the same circuit, the osc
   bench moved by at most 0.001 % and 0.0003 points of duty cycle at the three corners, and
   the fifteen drift points by at most 0.005 % (9.58145 against 9.58188 MHz at tt, 105 C,
   1.08 V), within the 0.02 % allowed for a solver change.

   The clean-clone CI run of commit 32e5d30 (sensed kick stop, ramp start capacitors, model)
   stopped once more in the same way: mc sample 1 at 1.569 us, at VDD, while every other run
   finished. All 30 mc decks of that run were rerun with ngspice alone, eight at a time. As
   they were, sample 1 alone stopped. With ``cshunt=1e-15`` all 30 finished, but every
   frequency fell by about 1.0 %, because 1 fF on every node loads the comparators' inner
   nodes. With ``reltol=5e-5`` all 30 finished, within 0.005 % of the frequency and 0.003
   points of duty cycle of the decks as they were (samples 2, 10, 20 and 30), and in about
   the same analysis time (1812 against 1840 s for the 30 decks). reltol is now 5e-5 for
   the whole-macro configuration. The clean-clone CI run of f81f5ac that followed finished
   every run with no stop, and its mismatch rows give 0.449 % sigma/mean and 49.77 to
   50.31 % duty (README).

Dummy tie loop
   The loop that ties the named dummies' outer stripes to the ring walks the two row ends
   together with the row's dummy names. A rewrite that tested only for "-" also tied the
   ends of rows with no dummies, whose name list is empty, and shorted VDD to VSS, CMP1 and
   CMP2 (``signoff extract``, before the commit). The test skips empty names again, and the
   extracted netlist is the same as in the CI run of 08b3332.

   Outcome: the first setting is kept. Every bench includes one supply file,
   ``benches/supply.sp`` (1 ohm and 1 pF, no 1 nH), so the core, core_recover, comparator,
   core_trip, startup and vi_loop benches lost their 1 nH as well. Each of them was run at the
   three corners with the kept setting (``signoff sim``, on the core before its dummies were
   re-tied); the core bench at tt, which had stopped at vdd_r, then gave a ramp start of
   -1.56 mV on the extracted core.

Operating point at ss_cold
   With R16 moved by 0.8 um of base length, every whole-macro deck at ss_cold lost its
   operating point (gmin and source stepping failed, then the transient fallback stopped
   with "timestep too small"), while the same deck had converged a run earlier, and the
   startup bench failed its fourth operating point in the same way. ``itl1=1000 itl6=1000``
   and ``noopiter``, which goes straight to gmin stepping, are set for every run. The
   startup deck at ss_cold then converges on every code (scratch run).

Quoting in post commands
   signoff runs ``post`` through ``bash -c``, so an unquoted ``v(clk_out)`` was a shell syntax
   error. Node names in ``post`` and ``command`` strings are quoted.
