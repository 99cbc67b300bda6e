* Supply pin of the macro, shared by every bench: the deck defines vsup (the source).
* The bond wire's 1 ohm and the pad and die capacitance; the wire's 1 nH is left out
* because it made ngspice stop at vdd_r (design notes, "Bond wire inductance and the solver").
rsup vsup vdd 1
cdie vdd 0 1p
