* 2.0 nH differential tank inductor, Q = 12 at 2.44 GHz
* the kit has no inductor model, so the coil is a lumped L with its series loss split
* between the two halves to keep the tank symmetric

.subckt vco_ind OUTP OUTN
* half the coil each side, 1.28 ohm each for 2.56 ohm total
L1 OUTP MID 1n
R1 MID MIDR 1.28
R2 MIDR MIDN 1.28
L2 MIDN OUTN 1n
.ends vco_ind
