Design review
=============

The plan was reviewed before any design work, by reading and hand arithmetic against the
specification, the locked limits and the kit's model files. A second reading of the plan
added the cases R2-1 and R2-2, a reading of the first whole circuit added R3-1 to R3-5, and
a review of the drawn core (a clean-clone CI run, the crossings, and decks that change the
mode while running) added R4-1 to R4-9. A PD pulse of 120 ns while running added R5-1, and
a loss of VREF while running and PD low through a slow supply ramp added R5-2. Each line
gives the failing case, its severity, the fix that is now in the design (or the reason for
none) and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With every copy of I on VP, VP carried 20 to 30 pF, and a start-up pull of a few uA
       needed up to 2.4 us at ss_cold. A strong pull released only by BIAS_READY would also
       lift the current past the detector with VREF at 0 V.
     - breaks start-up and wake time
     - VP carries only the matched group. The tails hang on their own line VBP. The kick is
       at least 20 uA and is released by its own threshold with hysteresis.
     - ``startup`` bench at every corner from the zero-current state (``ready_ns``), and its
       VREF = 0 V case (``ready_vref0``)
   * - DR-2
     - The sequencer was cleared only by PD, so a lost VREF left CLK_VALID high with no clock,
       and CLK_VALID started unknown through a supply ramp.
     - breaks function
     - The sequencer is cleared asynchronously by PD or a low BIAS_READY.
     - ``wake`` bench removes VREF while running (``valid_after_vref_loss``)
   * - DR-3
     - Holding both capacitors from the NAND latch needed its forbidden state, and one
       BIAS_READY edge released both inputs, so the first state was random.
     - erodes wake time
     - The set input is gated by RUN and the QB gate takes RUN, so the hold forces Q low and
       QB high. RST1 and RST2 are gates outside the latch that also take the hold.
     - ``wake`` bench prints ``first_rise_periods``, which the row ``first_rise`` holds to 0.3 to
       0.8 (0.54 to 0.77 in the CI run), never near 0 or 1
   * - DR-4
     - With the leg current through the reset switch, a 15 um switch was needed, and its
       charge started each ramp 4 to 6 mV below 0 V.
     - breaks model agreement, erodes drift
     - Each leg is steered into the dump while its capacitor is held, so the 1 um reset
       switch only discharges. The steering device's gate coupling is cancelled by about
       2 fF from the other ramp's reset line onto each ramp.
     - ``core`` bench and its row ``ramp_start`` at each corner, the ``osc`` bench the lowest
       ramp voltage
   * - DR-5
     - Whole-macro decks started with the core live, so a failed operating point left the
       latch metastable.
     - rows fail or drift between runs
     - Every whole-macro deck holds PD high through the operating point and releases it at a
       fixed time (100 ns, 200 ns in the wake bench), and measures from 1.8 us, after CLK_VALID
       at every corner.
     - ``osc``, ``mc`` and ``drift`` fail through their post script when the log shows the
       transient operating-point fallback
   * - DR-6
     - A minimum-size regenerative pair (about 40 mV sigma) behind a preamplifier gain of 20
       brought 3 sigma of frequency to 2 %.
     - breaks mismatch spread
     - The preamplifier has two stages with a DC gain of 135 to 142 at the three corners.
     - ``comparator`` bench (``gain_vv``, ``offset_mv``) and the ``comparator_offset`` row
   * - DR-7
     - C with its parasitics is 1.59 pF and the delays are several ns, so R sized for
       2RC = 95 ns lands near 9.5 MHz.
     - breaks untrimmed frequency
     - R16 is set after the delays were measured in the whole circuit.
     - ``osc`` bench, row ``freq_typical``
   * - DR-8
     - A trim unit of 1.65 % gave a largest step of 2 % at ss_cold, so half a step plus the
       model error exceeded the trimmed row.
     - breaks trimmed frequency
     - R_u is about 1.45 % of R16.
     - ``trim`` bench prints the picked code and the step at each corner
   * - DR-9
     - At 105 C and 1.08 V the drift terms share a sign and add to about -3.9 %.
     - erodes drift
     - The terms are added at each end of the box, and the delays are kept small.
     - ``drift`` bench at every corner, reference point and the four corners of the box
   * - DR-10
     - In power-down every VP-gated long PMOS leaks 0.1 to 0.2 % of its current at ff_hot.
     - erodes power-down current
     - Each VP-gated branch has a series switch that opens in PD.
     - ``pd`` bench at ff_hot
   * - DR-11
     - About 67 whole-macro transients at 2 minutes each filled the CI budget.
     - erodes CI time
     - A whole-macro transient runs 3 us with a 0.2 ns step limit. It took 80 to 104 s on one
       thread in the CI run, which misses the one-minute aim. Drift runs five points
       in CI, and the finer sweeps are left out.
     - each bench's run time in its log, CI time in the README
   * - R2-1
     - BIAS_READY compared the replica with a share of nominal current, so at code 0 on a
       slow resistor (about 74 % of nominal) a 70 % threshold had almost no margin.
     - breaks wake-up on untrimmed parts
     - Both thresholds are set against the lowest legal current, code 0 on a slow resistor,
       with the detector's own spread.
     - ``startup`` bench at codes 0, 16 and 31 at every corner
   * - R2-2
     - With both comparators tripped the NAND latch gives Q = QB = 1, and with RST gates that
       release both capacitors the core locks up with both ramps high.
     - breaks function
     - RST1 = Q or hold and RST2 = QB or hold, so that state discharges both capacitors and
       the latch resolves.
     - ``core_recover`` bench, which starts with both capacitors above VREF, and its row
       ``core_recovery`` (103 to 121 ns period in the CI run)
   * - R3-1
     - rhigh spreads about 25 % over the resistor corners against 10 % for rppd, so each 10 %
       of rhigh in R16 moves the picked code by about three codes at ss_cold and ff_hot,
       which already sat at codes 27 and 4.
     - breaks the trim code margin, erodes trimmed frequency
     - The rhigh share is 1.36 kohm, 5.2 % of R16, sized for the trim row. The faster
       comparator and the loop gain carry the rest of the drift.
     - ``trim`` bench at every corner (``trim_code_margin``, ``trim_step``), and the trim picks
       at the crossings in the design notes
   * - R3-2
     - A model with C from one bias and the comparator delay from one slope gave 10.41 MHz
       where the transistors gave 10.005 MHz.
     - breaks model agreement
     - C and the delay are fitted together from core runs on the extracted core at the leg
       currents of codes 0, 16 and 31, with the real mirror and bias
       (benches/model/core_fit.sp).
     - ``trim`` bench, which runs those blocks at its corner and holds the model against the
       transistors (``model_agreement``, 0.003 to 0.046 % at the three corners), and the ``model`` bench, which
       prints each fitted term
   * - R3-3
     - A 3 ns comparator at the same offset needs about 85 uA, which uses up the running
       current, and widening its PD switch with it breaks the power-down current.
     - erodes running current, breaks power-down current
     - The comparator aims at about 4 ns, and the PD switch stays 20 um wide.
     - ``comparator`` bench (``delay_ns``, ``offset_mv``, ``current_ua``), ``osc``
       (``run_current``) and ``pd`` (``pd_current``)
   * - R3-4
     - rhigh mismatches about three times worse than rppd for the same area.
     - erodes mismatch spread
     - The rhigh segment is 4.4 um x 4.2 um (18.5 um2).
     - ``mc`` bench, 30 samples (``mismatch_spread``)
   * - R3-5
     - A quad with the A units on one diagonal put both devices of each input in one row, and
       neither LVS nor a capacitance-only extraction can see it.
     - breaks common centroid unseen
     - M1A and M1B (INP) sit on one diagonal, M2A and M2B (INN) on the other.
     - placement table in the design notes and the layout plot, read against the layout
       script
   * - R4-1
     - A PD pulse in the middle of a wake-up left the release detector disarmed, so the kick
       stayed off, and CLK_VALID came 2.25 us after the release at ss, 1.08 V, 105 C. A
       30 ns pulse while running gave the same slow re-wake (1.78 us at tt).
     - breaks wake time at a legal condition
     - PD resets release_det and ready_det through a 0.5 um PMOS of its own, within 20 ns.
     - ``wake`` (pulse while running) and ``wake_mid`` (pulse during a wake-up) benches,
       rows ``run_pulse_wake`` and ``wake_pulse_wake`` at every corner, and both benches at
       the two crossings in the design notes
   * - R4-2
     - In the same case BIAS_READY rose for about 100 ns just after the release, while VP
       was still at VDD.
     - breaks the meaning of BIAS_READY
     - the same reset of ready_det
     - rows ``run_pulse_ready`` and ``wake_pulse_ready`` (exactly one rise),
       ``run_pulse_bias`` and ``wake_pulse_bias`` (resistor top at least half of VREF at that
       rise), ``run_pulse_valid_low`` and ``wake_pulse_valid_low``
   * - R4-3
     - ss, 1.08 V, 105 C, code 31: VP near 0.3 V, OTA sink out of saturation, loop gain
       33.7 dB, resistor top 289.9 mV.
     - breaks bias_regulation at a legal condition
     - Source, legs and replica 2.5 times wider at the same length and ratio, 6.5 pF at VP,
       and six replica copies in the kick taper to keep BIAS_READY low with VREF at 0 V.
     - ``vi_loop`` and ``startup`` at every corner, and both at the crossings in the design
       notes
   * - R4-4
     - A clean-clone CI took 245 CPU-minutes and 34.5 minutes on 8 cores, and the drift
       bench did not finish within its time-out.
     - breaks landing
     - Windows from each run's own BIAS_READY, runs that stop when the window is full, at
       most three trim runs a corner, both configurations at once, and time-outs at twice a
       loaded run.
     - the clean-clone CI run's wall and CPU time and its longest bench, in the README
   * - R4-5
     - The wake bench removed VREF at a fixed 2.61 us, inside its settled window at ss,
       1.08 V, 105 C, and reported first_period 13.6 %.
     - a bench reports a false miss
     - The VREF loss is timed from CLK_VALID after the pulse while running, after the
       settled window.
     - ``wake`` bench at every corner and at ss, 1.08 V, 105 C in the design notes
   * - R4-6
     - ff, 1.32 V, -40 C: code 0 gave 10.23 MHz.
     - breaks freq_trimmed at a legal condition
     - Code 16 moved to about 9.9 MHz at tt with R_u still 1.45 % of R16. Codes 0 and 31 at
       the crossings stay listed.
     - ``trim`` bench at every corner, and the trim bench at the crossings in the design notes
   * - R4-7
     - A window from a fixed 0.9 us reads the drift point at ss, 1.08 V, 105 C about 0.45 %
       slow, because the loop is still settling.
     - erodes freq_drift
     - Each window opens 0.6 us after the run's own BIAS_READY, and the measurement fails
       if it would open earlier.
     - the side-by-side runs in the design notes ("Windows from the deck's own BIAS_READY"),
       and the window tests in ``make test``
   * - R4-8
     - The PD-pulse runs would add about 23 CPU-minutes to CI.
     - erodes the CI budget
     - The pulse while running goes into the wake deck, and the pulse during a wake-up has
       one short deck.
     - CPU time of the clean-clone CI run in the README
   * - R4-9
     - Widening the source and legs without the replica halves the VBP units and leaves the
       replica below the ready detector's rise point.
     - breaks bias_startup and wake_time
     - The replica is widened by the same factor (9.375 um).
     - ``startup`` and ``wake`` at every corner
   * - R5-1
     - A 120 ns PD pulse while running left kick_sense high, so CLK_VALID came 2.64 us
       after it (ss, 1.08 V, 105 C).
     - breaks wake_time
     - PD clears kick_sense, REPL, pre_bias and sense_top.
     - ``wake_pulse``, and the width sweep at the crossings
   * - R5-2
     - After VREF is lost, CLK_VALID stays high up to 1.27 us (ff_hot), CLK_OUT fast.
       With PD low, a slow ramp raises it below 1.08 V.
     - misleads users
     - Datasheet states both; PD high through ramps.
     - ``wake``; ramp not simulated
