Release delay after a short power-down
======================================

The bypass release is timed by 130 kohm of rppd charging 2 pF from PDB. A diode from the delay node HD to PDB emptied it when PD rose, but only down to about V_T, so after a short power-down pulse the delay restarted from there and released the gates 60 to 90 ns after the new release instead of about 180 ns (hand estimate), before the amplitude had settled.

The diode is replaced by an NMOS switch from HD to VSS on PD, which empties the node to the rail within a few nanoseconds. The wakeup_pulse bench now prints the release after its 50 ns pulse and the gates' mean offset from VREF after it, with a row of its own (at most 10 mV). At slow (`signoff sim signoff/vco.toml wakeup_pulse --corner slow`, schematic) the release came 228 ns after the pulse ended, the same as after a long power-down in the wakeup bench, and the gate offset was 2.0 mV.
