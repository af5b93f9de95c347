Phase noise of the amplitude loop
=================================

The Leeson estimate took its excess-noise factor from .noise of the biased core and tank only. Noise of the detector, the replica and the error amplifier appears at VEA, moves the tail current and so the frequency, within the loop's bandwidth (Zanchi et al., "Impact of AAC design on phase noise performance of VCOs", IEEE Transactions on Circuits and Systems II, 2001).

The pnoise bench now adds that term. It takes the frequency's sensitivity to VEA from the running core's small-signal resonance at two tail currents (10 and 12 uA into the 1/100 tail copy), and the noise density at VEA at 1 MHz from .noise of the amplifier and of the detector and replica, with the loop opened at dc: the amplifier is held in balance through 1 GH as in the eamp bench and loaded by a copy of the tail gate, and the detector's differential noise is carried through the amplifier's open-loop gain at 1 MHz. L(1 MHz) of that term is (K·v_n)² / (2 f_m²) as narrowband frequency modulation, added to the Leeson figure.

At tt on the schematic (`signoff sim signoff/vco.toml pnoise --corner tt`) the sensitivity was about 140 MHz/V, the open-loop noise at VEA about 340 nV/√Hz, and the loop term −89 dBc/Hz against −118 dBc/Hz for the core and tank, so the estimate now misses the stretch row by about 29 dB. The open-loop figure is an upper bound: inside the loop's bandwidth the closed loop lowers the noise at VEA by about the loop gain, near 3 at 1 MHz, which ngspice's .noise cannot give for a loop closed through a rectifier. Even a tenfold lower VEA noise would leave the loop term near −109 dBc/Hz. Lowering it needs less noise at the amplifier's input, a detector of larger gain, or a lower loop bandwidth; none is tried yet.
