Slow amplitude loop
===================

With the first error amplifier (about 1.3 MHz of unity-gain bandwidth) the amplitude crept up by 0.13 Vpp over 350 ns at tt and had not settled after 500 ns. The probed loop showed a small-signal gain from VEA to VPK of only 0.7, not the 2.5 that the loop budget assumed: the detector passes about 0.22 V of VPK per volt of differential Vpp. The loop therefore crossed over near 0.9 MHz.

The input pair's degeneration was cut from 86 to 22 kohm and the Miller capacitor from 2 to 1.5 pF, which puts the amplifier's unity-gain frequency near 4 MHz and the loop's crossover near 3 MHz. The amplifier keeps more than 80 degrees of phase margin at every corner.

The Miller capacitor has since moved twice: to 5 pF against mismatch (note on amplitude spread under mismatch) and back to 2 pF for a faster loop. All figures in this note come from ngspice runs of the schematic (no layout is drawn), made while the block was designed and on the circuit as it stood then: the osc testbench at tt, a probe of the loop's small-signal gain at tt, and the eamp testbench at every corner. Those runs were not kept and were not repeated on the current circuit; the current figures are in the README's results table.
