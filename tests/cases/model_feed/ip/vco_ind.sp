* coil of 1.5 nH and 3 ohm in two halves
.subckt vco_ind OUTP OUTN
L1 OUTP MID 0.75n
R1 MID MIDR 1.2
R2 MIDR MIDN 1.8
L2 MIDN OUTN 750p
.ends vco_ind
