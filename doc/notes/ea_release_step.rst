Error amplifier step at power-down release
==========================================

In the first cut the amplifier's first-stage output N1 was pulled to VDD in power-down to keep the output stage off. At release the Miller capacitor still held VEA − N1 at the power-down value, so VEA had to fall by the 0.58 V that N1 fell to reach its working level. VEA went to ground, the core drew 1.9 mA and the amplitude overshot to 1.64 Vpp. The slow recovery took the amplitude out of the 10% band for more than 400 ns.

The first repair opened the output stage at its source in power-down and tied N1 to VEA, on the grounds that the output PMOS runs at half the tail's density and so N1 sits just above VEA when running. That held at tt, but at the slow corner the tail runs in triode, N1 sits 0.19 V above VEA, and VEA again rose by 0.18 V at release. The tail then carried 0.2 to 0.3 mA instead of 0.94 mA, the core took 190 ns to start at bank code 3, and at codes 4 to 7 it did not start within the 230 ns of a tuning point.

N1 is now held in power-down by a PMOS diode fed 0.125 uA from vco_bias through a new port IPE. The diode is 6 um long and runs at the output PMOS's density. At the slow corner it still puts N1 about 60 mV below its running level, so VEA rises by about 0.1 V at release there. A diode at a quarter of that density removed the step at slow but slowed the wake-up at tt and fast by 20 ns, and was not kept. The start preset's own diode was also moved to twice the tail's density, because the copy runs in saturation where the tail at slow does not.

All figures in this note come from ngspice runs of the schematic (no layout is drawn), made while the block was designed and on the circuit as it stood then: the wakeup and tuning testbenches at tt and slow, and the start at slow of scratch variants of the N1 diode. Those runs were not kept and were not repeated on the current circuit; the current figures are in the README's results table.
