Detector bring-up
=================

Three faults were met while the detector was sized against its own testbench.

With 10 uA in the tap divider, the divider's resistance and the four gate networks formed one pole whose 10% to 90% time was about 10 ns, too slow for the loop. The divider now carries 30 uA from VREF, so each tap sources about 7 kohm.

With the replica's bias resistors tied straight to the upper tap, VRP led VPK by about 1 ns after a 10% VREF step and VPK − VRP overshot by 6.8%, the fault of design review R8 in a smaller form. A 4.8 kohm pad resistor between the upper tap and the replica's bias resistors matches the two delays within 0.2 ns.

The long-channel sinks leaked about 0.1 uA each at the fast corner with their gate at VSS. Their common source now opens through short switches in power-down.

All figures in this note come from ngspice runs of the schematic (no layout is drawn), made while the block was designed and on the circuit as it stood then: transients of the detector alone at tt and a power-down run at fast. Those runs were not kept and were not repeated on the current circuit; the current figures are in the README's results table.
