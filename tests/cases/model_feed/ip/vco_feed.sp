* feed lines of 100 pH a side, k = 0.25. L2 is drawn from the coil side, so the coupling adds to the loop
.subckt vco_feed OUTP OUTN COILP COILN VSS
L1 OUTP AP 100p
L2 AN OUTN 100p
K1 L2 L1 0.25
R1 AP COILP 0.3 tc1=2e-3
R2 COILN AN 0.3 tc1=2e-3
XW1 OUTP VSS cparasitic c=4f
XW2 COILN VSS cparasitic c=4f
.ends vco_feed
