Cost of the extracted core
==========================

Magic gives about 440 devices for the core, one for each transistor finger, resistor segment and MIM capacitor, and about 1,600 wire capacitors. With the parallel fingers merged (103 transistors in place of about 300 fingers), the core bench (120 ns at tt) still took 233 CPU-s on the extracted core against 32 s on the schematic. Scratch runs of 30 ns on copies of that netlist showed where the time went: 60 s with every wire capacitor, 11 s with none, and 10.6 s with the couplings under 1 fF lumped to ground at both ends and the capacitors to ground merged into one a net, which leaves about 400 capacitors. Joining the series segments of each poly resistor (119 segments, from the folded megohm strings, into 9 resistors) brought the same run to 8.3 s.

`make extract` therefore runs `signoff extract` on the layout and then `python3 -m ctank.simplify`, which merges the parallel fingers of each transistor into one device with the summed width, junctions and fingers, joins series resistor segments that alone meet at an inner net, and lumps the couplings under 1 fF to ground. Couplings of 1 fF and more, such as the 19 fF between OUTP and OUTN and about 40 fF from each tank net to VT, stay as they are. The sign-off simulates that netlist (the `extracted` key of vco_core). With the couplings lumped, the core bench gave 2.6746 GHz against 2.6759 GHz with every coupling kept, in 43 s.
