False peak at the end of the step record
========================================

The step post smooths the cycle-by-cycle envelope with a 10 ns moving average, one period of the supply ripple, and takes the overshoot from the largest smoothed value after the step. At the slow corner the 100 MHz ripple modulates the cycle swing by about ±6 %, and over the last 5 ns of the record the average covers only part of a ripple period. The smoothed envelope then rises or falls by up to 2 % of the swing in the final nanoseconds, and where it rises the largest value after the step is this edge rather than the loop's peak.

In the step bench at slow, code 7, VTUNE 1.0 V (extracted core with the feed lines, before the NMOS pair was widened to 130 um, working tree on top of 036c89d, ``signoff sim build/h_step/vco.toml step --corner slow --at code=7 --at vtune=1.0``) the smoothed envelope peaked at 0.8461 Vpp 75 ns after the step and settled at 0.8363 Vpp, but reached 0.8545 Vpp at 698 ns, 2 ns before the end. The post read 21.3 % where the loop overshot by 12.4 %. The same edge gave 20.7 % in place of 12.9 % at VTUNE 0.2 V and 18.1 % in place of 10.0 % at VTUNE 0.6 V. With a scratch copy of the error amplifier at 3 pF of Miller capacitance the amplitude rose without overshoot, and the post still read 24.8 %, more than with 2 pF.

Fix: the step post drops every envelope point whose smoothing span reaches past either end of the record before it looks for the peak and averages the final window. A test in tests/test_post.py places the end of a rippled record at two phases that each gave a false peak. On the redrawn core of commit 6dd7143 the step bench gives 8.2 % in place of 14.2 % at VTUNE 1.0 V and 6.9 % in place of 15.8 % at VTUNE 0.2 V, and every point of the step sweep at every corner stays under 15 %. The wakeup post uses the same smoothing, and its final window contains the same edge, which moves its settled value by a few tenths of a percent.
