Start after a supply rise at the slow corner
============================================

The wakeup_rise testbench raises the supply in 200 ns with PD high and releases PD 2 us later. With the first start preset (0.125 uA into a diode copy of the tail) the tail gate was far from its working level at release. The first attempt added a PMOS follower in vco_bias that pulls VEA down hard while it lies above the preset level and cuts itself off as it reaches it. The core then started 58 ns after release at tt and 90 ns at fast, and not at all at slow.

Two causes were found at slow, in scratch transients of the schematic.

- The follower's gate comes from a copy stack, a diode copy of the preset over a diode copy of the follower, fed with 0.125 uA. At ss, −40 C and 1.08 V that stack does not fit: the copy follower's gate sat about 35 mV above VSS, so the boost stopped at a V_SG of about 0.69 V. The 0.125 uA preset alone then brought V_SG only to 0.717 V in the 2 us, against 0.828 V settled.
- The testbench itself ran its 2.4 us at a 1 ns maximum time step. After the release ngspice kept large steps, so the 1 mV kick 2 ns after release was not resolved, and with the tank's common mode still rising from below ground the symmetric schematic had nothing to grow from.

Fix, second attempt. The preset diode and its sink now carry 0.5 uA, 1/20 of IREF, at the same current density as before (four times the width); the copy stack for the follower and the N1 preset stay at 0.125 uA. In a scratch transient at slow V_SG reached 0.815 V 2 us after the supply rise. The testbench carries a step pilot: an ideal van der Pol oscillator at 4.7 GHz on nodes of its own, not connected to the macro, started at release, whose truncation error holds the time step under about 10 ps from release on while the power-down phase still runs at 1 ns steps. A sampled sine source did not limit the step, and a plain LC pilot decayed within 300 ns.

With both, and before the tail-node decoupling and the error amplifier's zero of the notes on pushing and on the set-point step, `signoff sim signoff/vco.toml wakeup_rise` on the schematic gave t_wake 170 ns at slow, 45 ns at tt and 90 ns at fast, against 250 ns. The larger preset raises the power-down current at fast from 0.99 to 1.44 uA (pd bench, schematic), against 2 uA.
