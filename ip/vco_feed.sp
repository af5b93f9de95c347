* feed lines from the core's tank straps to the off-core coil
* two TopMetal2 runs, 100 um long and 10 um wide (3 um thick) at a 40 um centre pitch, the pitch
* of the core's straps. inductances from the rectangular-bar and parallel-filament formulas of
* Grover, "Inductance Calculations" (chapters on straight conductors); resistance from the
* sheet resistance and the one-dimensional skin effect at 2.44 GHz

.subckt vco_feed OUTP OUTN COILP COILN VSS
* self inductance of one run: (mu0 l / 2 pi) (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l) = 65.2 pH
L1 OUTP AP 65.2p
L2 OUTN AN 65.2p

* mutual inductance at 40 um: (mu0 l / 2 pi) (ln(l/d + sqrt(1+l2/d2)) - sqrt(1+d2/l2) + d/l)
* = 19.4 pH, k = 0.297. the runs carry opposite currents, so the loop is 2 (L - M) = 91.7 pH
K1 L1 L2 0.297

* 10 squares at the process's highest TopMetal2 sheet resistance, 14.5 mohm, is 0.145 ohm dc;
* the skin depth of 2.1 um leaves t / (2 delta (1 - exp(-t / 2 delta))) = 1.39 times that at
* 2.44 GHz. tc1 is the sheet resistance's, so 85 C reads 0.247 ohm and -40 C 0.151 ohm
R1 AP COILP 0.202 tc1=3.8e-3
R2 AN COILN 0.202 tc1=3.8e-3

* about 3.2 fF of area to the substrate 11.3 um below, with fringe and neighbours 10 fF a run,
* split between its ends
XW1 OUTP VSS cparasitic c=5f
XW2 COILP VSS cparasitic c=5f
XW3 OUTN VSS cparasitic c=5f
XW4 COILN VSS cparasitic c=5f
.ends vco_feed
