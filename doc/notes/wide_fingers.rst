Wide single fingers
===================

The first pair and bank switch were drawn as single fingers of 40 to 160 um. In a DC sweep at tt a 160 um PMOS finger at L = 0.13 um carried 9 uA at V_SG = 0.6 V, where ten 16 um fingers carry 2.1 mA, and a 40 um NMOS finger needed 45 mV more V_GS than the same width in fingers. The kit's PSP parameters hold for fingers up to about 10 um, and beyond that the model's width scaling breaks down.

Every transistor is now split into fingers of at most 5 um (the ng parameter), and its junction areas follow the kit's own formulas for that finger count. The sizing tool fits its model at 10 um and uses the same rule.

All figures in this note come from ngspice runs of the schematic (no layout is drawn), made while the block was designed and on the circuit as it stood then: DC sweeps of single devices at tt. Those runs were not kept and were not repeated on the current circuit; the current figures are in the README's results table.
