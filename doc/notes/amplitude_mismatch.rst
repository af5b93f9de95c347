Amplitude spread under mismatch
===============================

The first 16-sample mismatch run of the osc testbench at tt gave a differential amplitude of 0.848 Vpp with a sigma of 90 mV, far outside the 0.68 to 0.92 Vpp window. The detector passes only about 0.16 V of VPK − VRP per volt of differential Vpp, so each millivolt of offset at the error amplifier's input costs about 6 mV of amplitude.

The amplifier's input pair had been degenerated to 45 uS to set its bandwidth. Its input-referred offset is the mismatch current of its folding sinks, its tail sources and its PMOS mirror divided by that low transconductance. A mismatch run of the eamp testbench with the offset printed showed a sigma of 5.9 mV after the degeneration was removed, and the sinks still dominated.

The input pair now runs in weak inversion at 115 uS with one tail source, the folding sinks are 4 um long, the mirror 2 um long, and the Miller capacitor is 5 pF to keep the bandwidth. The amplifier's offset sigma fell to 1.7 mV in the same 16-sample run. The detector's own offset sigma is 2.2 mV.

A later change for a faster amplitude loop took the Miller capacitor back to 2 pF. All figures in this note come from ngspice runs of the schematic (no layout is drawn), made while the block was designed and on the circuit as it stood then: 16-sample mismatch runs with fixed seeds of the osc and eamp testbenches at tt. Those runs were not kept and were not repeated on the current circuit; the current figures are in the README's results table.
