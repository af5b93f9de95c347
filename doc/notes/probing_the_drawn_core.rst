Probing the drawn core from a testbench
=======================================

The tuning, wakeup and wakeup_pulse benches read the varactor gates and the bypass control inside vco_core. With the macro placed as one instance of vco, the schematic path was x1.x1.x2.gp. Once vco_core was simulated from its extracted netlist, signoff rewrote that probe to x1.x1_x2_gp, as if the first x1 were the drawn cell, while the net is x1.x1.x2_gp in ngspice, so the first clean-clone CI run of the drawn core printed no gate offset at any corner.

The macro's blocks and the wiring between them now live in ip/vco_blocks.sp, which ip/vco.sp includes inside its subcircuit and the testbenches' common part includes at their top level, with VSS tied to the bench ground. The drawn core is then x1 in every bench, and the probe x1.x2.gp becomes x1.x2_gp, the extracted net's name.
