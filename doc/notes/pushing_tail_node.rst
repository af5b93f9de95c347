Pushing at the slow corner from the tail's region
=================================================

The pushing testbench at the slow corner (ss, wcs passives, −40 C) gave 25.1 MHz/V against 25 MHz/V (`signoff sim signoff/vco.toml pushing --corner slow`, schematic), while tt and fast stayed near 1 MHz/V. Nearly all of it lay between 1.08 and 1.20 V: about 3 MHz there and 0.5 MHz between 1.20 and 1.32 V.

A scratch transient of the whole macro at slow, VTUNE 0.2 V, saved the internal nodes. Between 1.08 and 1.20 V the loop stayed in regulation (VEA 0.29 and 0.44 V), and the differential swing (0.773 V), the tank common mode (0.397 V), the tail node VT (0.890 V) and the varactor gates' mean (0.898 V) all stayed within 1 mV, yet the frequency rose by 3.1 MHz. At 1.08 V the tail has only about 0.19 V across it and runs in triode, as planned; at 1.20 V it is in saturation. The tail's impedance at VT at 2 f0 changes with it, and with it the pair's harmonic content, which moves the frequency (the "device capacitance against tail V_DS" term of the pushing budget, planned at 2 MHz/V).

Runs at a fixed supply of 1.08 and 1.20 V, 440 ns each, frequency from 400 to 440 ns, VTUNE 0.2 V, slow:

===================================  ===================  ========
variant                              f at 1.08 / 1.20 V   pushing
===================================  ===================  ========
as drawn                             2.30435 / 2.30743    25.7 MHz/V
tail twice as wide (200/0.5 um)      2.30486 / 2.30692    17.2 MHz/V
1 pF cap_cmim from VT to VSS         2.29784 / 2.29824    3.3 MHz/V
2 pF cap_cmim from VT to VSS         2.29602 / 2.29625    1.9 MHz/V
===================================  ===================  ========

Fix: vco_core holds VT with 2 pF of cap_cmim to VSS, so that VT is a low impedance at 2 f0 in either region of the tail. The frequency at slow falls by about 8 MHz and the swing by about 12 mV; both stay inside the tuning and amplitude rows. The pushing testbench then gave 2.7 MHz/V at slow and 1.7 MHz/V at fast (`signoff sim`, schematic, before the error amplifier's zero of the note on the set-point step), and the tuning testbench at slow a smallest swing of 0.753 V against 0.68 V.
