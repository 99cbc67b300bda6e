Comparator delay and offset, third attempt
==========================================

Three candidates on the schematic, each with 10 tail units and 34 um input halves, against the
running current as the budget (comparator bench at the three corners, 30 samples at tt).

=====================  ============================  ==================  ==================
Candidate               Delay tt / ss_cold / ff_hot   Offset, sigma       Current at tt
=====================  ============================  ==================  ==================
A, offset first         3.57 / 3.88 / 3.77 ns         1.21 mV             78.2 uA
B, delay first          2.83 / 3.30 / 2.89 ns         1.52 mV             79.3 uA
C, B with a PMOS        2.86 / 2.89 / 3.00 ns         1.52 mV             80.6 uA
regenerative pair
C scaled by 1.32        2.91 / 2.95 / 3.04 ns         1.48 mV             97.8 uA
=====================  ============================  ==================  ==================

Analysis: the input pair's drain headroom fixes the loads' overdrive. At that overdrive a load's
offset share goes as 1/(L sqrt(I)) and its lag C/gm3 as L squared, so at a fixed offset the delay
falls only as 1/I. From C, 1.2 mV at 3 ns needs about (1.54/1.2)^2 = 1.65 times its current, near
133 uA a comparator and about 345 uA for the macro against the 250 uA limit. A search of 28
sizings around C gave 1.40 to 2.21 mV for the four within 3.25 ns and 84 uA.

Outcome: both rows together are out of reach within the running current. None of the candidates
was adopted. Offset cancellation during each ramp's reset is the next step, and it is a new
circuit.
