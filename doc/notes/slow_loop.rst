Slow amplitude loop
===================

With the first error amplifier (about 1.3 MHz of unity-gain bandwidth) the amplitude crept up by 0.13 Vpp over 350 ns at tt and had not settled after 500 ns. The probed loop showed a small-signal gain from VEA to VPK of only 0.7, not the 2.5 that the loop budget assumed: the detector passes about 0.22 V of VPK per volt of differential Vpp. The loop therefore crossed over near 0.9 MHz.

The input pair's degeneration was cut from 86 to 22 kohm and the Miller capacitor from 2 to 1.5 pF, which puts the amplifier's unity-gain frequency near 4 MHz and the loop's crossover near 3 MHz. The amplifier keeps more than 80 degrees of phase margin at every corner.
