Bridge thresholds in front of the sequencer
===========================================

In the first wakeup bench with vco_seq in d_cosim, READY rose 144 ns after PD release at tt instead of the 331 ns that the RTL gives in Icarus alone. The analog-to-digital bridge had thresholds at 30 % and 70 % of VDD, and an input between the two reads as unknown. Each rising CLK edge therefore reached the RTL as 0 to x and then x to 1, and Verilog takes both as rising edges, so every flop was clocked twice per period.

The bridges now have a single threshold at VDD/2 (in_low = in_high), so that a digital input passes straight from 0 to 1. With it READY rose 331 ns after release (`signoff sim signoff/vco.toml wakeup --corner tt`), which is the (N+3)th CLK edge. The sequencer's own bench around the model uses the same bridges.

The flops of vco_seq reset on the rising edge of PD, as an asynchronous reset is written in Verilog, and a PD that is high from the operating point gives no such edge in d_cosim, so the flops stayed unknown. The benches give the logic its own copy of PD, which rises 1 ns after the start, as the register that drives PD resets after the supply is valid.
