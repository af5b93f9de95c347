Error amplifier step at power-down release
==========================================

In the first cut the amplifier's first-stage output N1 was pulled to VDD in power-down to keep the output stage off. At release the Miller capacitor still held VEA − N1 at the power-down value, so VEA had to fall by the 0.58 V that N1 fell to reach its working level. VEA went to ground, the core drew 1.9 mA and the amplitude overshot to 1.64 Vpp. The slow recovery took the amplitude out of the 10% band for more than 400 ns.

In power-down the output stage is now opened at its source and N1 is tied to VEA. The output PMOS runs at half the tail's current density, so at the working point N1 sits just above VEA, and release moves VEA by only a few tens of millivolts.
