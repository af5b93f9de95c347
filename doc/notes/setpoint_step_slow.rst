Set-point step overshoot at the slow corner
===========================================

The step testbench raises VREF by 10 % while running, at the 1.0675 V trough of the supply ripple. At the slow corner it gave 23.6 % overshoot against 15 % (`signoff sim signoff/vco.toml step --corner slow`, schematic), and 29.4 % once the tail node carried its 2 pF decoupling; tt and fast stayed near 5 %.

A scratch transient at slow with the internal nodes saved showed the loop in regulation throughout: VEA moved by only 15 mV for the 75 mV rise of the swing, and the amplitude overshot and rang with a period near 150 ns. At slow the tail sits close to its threshold, where its gm/ID is highest, so the same VEA step moves the tail current, and the loop gain, nearly twice as much as at tt. The loop crosses over higher, where the tail filter, the detector's hold capacitors and the amplifier's output pole take more phase.

Three changes of the error amplifier's compensation were run at slow, 800 ns each, overshoot read from the envelope in 20 ns windows:

=====================================================  ==========
variant                                                overshoot
=====================================================  ==========
as drawn: 2 pF Miller, 4 kohm nulling resistor         about 20 %
3 pF Miller                                            11 %
2 pF Miller, 8 kohm nulling resistor                   6 %
3 pF Miller, 6 kohm nulling resistor                   2 %
=====================================================  ==========

Fix: the nulling resistor is doubled to 8 kohm of rppd. Its zero moves from about 26 to about 11 MHz, near the loop's crossover at slow, and its phase lead damps the step without slowing the loop at tt and fast, so wake-up is not delayed. The step testbench then gave 9.1 % at slow, 1.1 % at tt and 0.5 % at fast (its own 10 ns smoothing), and the error amplifier's own phase margin in the eamp testbench rose from 64 to 88 degrees at slow.
