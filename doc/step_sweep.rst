Set-point step over bank code and VTUNE
=======================================

The amplitude loop holds the differential swing at a resistor ratio of VREF, so a step of VREF is a step of the set point. The step testbench (bench/step.sp) raises VREF from 0.90 to 0.99 V at 360 ns, at the trough of the supply ripple, and the step post takes the overshoot of the cycle envelope after a 10 ns moving average, one period of the ripple. The tail current that the loop settles on follows the tank loss, which changes by about 1.4 times between code 0 at VTUNE 1.0 V and code 7, so the step was run over the bank code and VTUNE at each corner. The deck takes the point as the parameters code and vtune, and its defaults are the worst point of the sweep (code 7, VTUNE 1.0 V), where the CI step bench runs.

Every figure below is from transistors: the core is its extraction, and the detector, error amplifier and bias are their schematics. The runs were made on the circuit and layout of commit 6dd7143, which placed the coil's feed lines (vco_feed), the 130 um NMOS pair and the trimmed fixed tank capacitor, with the core redrawn and extracted, and with the step deck, the tone bench and the step post of the working tree. No circuit of the amplitude loop was changed. The step post is the one described in the note on the false peak at the end of the step record, which drops the smoothed points within 5 ns of either end.

Sweep
-----

The sweep was run with::

    signoff sim bench/step_sweep.toml step --corner slow,tt,fast --at code=0,3,5,7 --at vtune=0.2,0.6,1.0 -j 3

which makes the same 36 runs, one folder each, as ``make step_sweep`` (``signoff run bench/step_sweep.toml``). The row of that configuration holds the overshoot at 15 % or less at every point. Every point met it, and the largest overshoot was 8.2 % at slow. The frequency is read over 300 to 355 ns, before the step, at 10 ps steps. The last column gives the overshoot that the earlier post read from the same record, with the false peak at the end.

Slow corner (ss, wcs passives, −40 C, 1.08 V):

====  =====  =========  ==========  =========  =========  =============
code  VTUNE  frequency  Vpp before  Vpp after  overshoot  earlier post
(V)   (V)    (GHz)      (V)         (V)        (%)        (%)
====  =====  =========  ==========  =========  =========  =============
0     0.2    2.463      0.763       0.837      5.54       5.3
0     0.6    2.574      0.776       0.852      4.76       4.6
0     1.0    2.594      0.762       0.836      5.94       5.8
3     0.2    2.299      0.764       0.839      5.32       8.3
3     0.6    2.388      0.776       0.853      5.54       6.9
3     1.0    2.404      0.763       0.838      6.43       6.1
5     0.2    2.206      0.765       0.840      7.62       11.7
5     0.6    2.285      0.776       0.854      4.74       10.2
5     1.0    2.299      0.764       0.839      5.58       9.9
7     0.2    2.124      0.765       0.841      6.91       15.8
7     0.6    2.194      0.776       0.854      7.31       11.9
7     1.0    2.207      0.765       0.841      8.20       14.2
====  =====  =========  ==========  =========  =========  =============

Typical corner (tt, 27 C, 1.20 V):

====  =====  =========  ==========  =========  =========  =============
code  VTUNE  frequency  Vpp before  Vpp after  overshoot  earlier post
(V)   (V)    (GHz)      (V)         (V)        (%)        (%)
====  =====  =========  ==========  =========  =========  =============
0     0.2    2.518      0.779       0.855      0.06       1.1
0     0.6    2.606      0.795       0.873      0.24       0.8
0     1.0    2.659      0.777       0.853      0.11       1.1
3     0.2    2.360      0.780       0.856      0.19       1.2
3     0.6    2.432      0.795       0.873      0.22       1.1
3     1.0    2.475      0.779       0.855      0.09       1.1
5     0.2    2.269      0.781       0.857      0.12       1.3
5     0.6    2.333      0.795       0.873      0.11       1.1
5     1.0    2.371      0.780       0.856      0.28       1.2
7     0.2    2.189      0.782       0.858      0.42       1.2
7     0.6    2.246      0.795       0.873      0.21       1.3
7     1.0    2.280      0.781       0.857      0.18       1.5
====  =====  =========  ==========  =========  =========  =============

Fast corner (ff, bcs passives, 85 C, 1.32 V):

====  =====  =========  ==========  =========  =========  =============
code  VTUNE  frequency  Vpp before  Vpp after  overshoot  earlier post
(V)   (V)    (GHz)      (V)         (V)        (%)        (%)
====  =====  =========  ==========  =========  =========  =============
0     0.2    2.561      0.789       0.867      0.08       0.5
0     0.6    2.622      0.800       0.880      0.16       0.5
0     1.0    2.710      0.787       0.865      0.04       0.5
3     0.2    2.412      0.790       0.868      0.19       0.6
3     0.6    2.463      0.800       0.879      0.10       0.5
3     1.0    2.536      0.788       0.866      0.06       0.6
5     0.2    2.326      0.790       0.869      0.05       0.5
5     0.6    2.372      0.800       0.879      0.14       0.6
5     1.0    2.437      0.789       0.866      0.13       0.6
7     0.2    2.249      0.791       0.869      0.11       0.6
7     0.6    2.290      0.800       0.879      0.05       0.7
7     1.0    2.349      0.789       0.867      0.10       0.6
====  =====  =========  ==========  =========  =========  =============

The worst point of each corner:

======  ====  =====  =========
corner  code  VTUNE  overshoot
======  ====  =====  =========
slow    7     1.0 V  8.20 %
tt      7     0.2 V  0.42 %
fast    3     0.2 V  0.19 %
======  ====  =====  =========

At tt and fast the envelope rises without overshoot, and the figures are the residue of the supply ripple and of the settling before the step, which are of the same size at every point. Only the slow corner shows a trend with the code, from about 5 % at code 0 to 7 to 8 % at code 7.

Hand estimate
-------------

The loop is an integrator in the error amplifier, closed through the tail, the tank and the detector. Below the nulling zero its gain is T ≈ K·g_m1/(2πf·C_c), where g_m1 is the amplifier's input transconductance, C_c = 2 pF, and K is the change of VPK − VRP for a change of VEA. Since the swing is Vpp = (8/π)·R_p·I, K = (8/π)·R_p·g_m·k_d = Vpp·(g_m/I)·k_d, with the tail's g_m/I and the detector's gain k_d. The tail gives g_m/I = 6.1 V⁻¹ at tt in saturation (the sizing table) and 1/(V_ov − V_DS/2) in triode at slow, about 7 V⁻¹ with V_SG near 0.79 V (VEA at 0.263 V in the step bench), a threshold near 0.6 V and V_DS near 0.1 V. The detector passes about 0.13 V of VPK per volt of differential Vpp, from 0.91 of coupling, a quarter of the swing on each tap at its peak, 0.85 for the follower's body effect and about 0.7 for the rectification.

At tt, g_m1 = 115 uS (5 uA at g_m/I_D = 23.1 V⁻¹) gives K ≈ 0.8·6.1·0.13 = 0.63 and a crossover near 5.8 MHz. At slow, g_m1 rises to about 140 uS with the thermal voltage, and K ≈ 0.8·7·0.13 = 0.73 puts the crossover near 8 MHz. Both estimates lie 1.3 to 1.6 times above the tone runs, most likely because the rectification factor is lower. The nulling zero (8 kohm of rppd and 2 pF) sits near 10 MHz, and the tail filter, the detector's hold capacitors and the amplifier's output each add a pole at 30 MHz or more, so the phase at crossover stays within about 10 to 20 degrees of the integrator's −90 degrees.

The tank loss enters K only through the tail's g_m/I. The coil and its feed lines (2.17 nH and 2.96 ohm in series) give R_p ≈ (ωL)²/R_s of about 420 ohm at code 0 and 305 ohm at code 7, both at VTUNE 1.0 V and slow, so code 7 needs about 1.4 times the current of code 0 (1.03 against 0.74 mA for 0.8 Vpp). The larger overdrive lowers g_m/I, so by hand the loop gain at code 7 is the lower one, and the overshoot's rise towards code 7 does not come from a higher crossover.

Loop gain from injected tones
-----------------------------

The tone bench (bench/step_sweep_tone.sp, bench loop_tone of bench/step_sweep.toml) places the blocks as vco_blocks.sp does, but splits VEA at the core's input and drives the core side (veat) from the amplifier's side (vea) through a series source of 5 mV at one tone. The macro wakes up with the tone running, as in the step bench with its ripple, and ctank.loop_tone fits an offset, a linear drift and the tone to v(veat) and v(vea) over the whole tone periods from 300 ns to the end of the 1100 ns record. The loop gain is T = −v(vea)/v(veat) at the tone. The crossover and the phase margin are interpolated between the two tones on either side of unity gain, the magnitude and the frequency on log scales. The amplifier's output impedance is small against the tail gate's RC filter at these frequencies, so the voltage injection reads T directly, and any error puts the magnitude a little high.

The tones were run one a folder with::

    signoff sim bench/step_sweep.toml loop_tone --corner C --at code=N --at vtune=V --at tone_mhz=F -j 1 --out FOLDER
    python3 -m ctank.loop_tone --start-ns 300 --min-periods 1 --dir FOLDER --tone-mhz F ...

``make step_tone`` runs the same at the points and tones set in bench/step_sweep.mk and writes the crossover of each corner into build/step_sweep/crossover.txt.

Loop gain at the worst step point of each corner, and at code 0 at slow for comparison (tone at 5 mV, extracted core):

======  ====  =====  ===========  ===========  ===========  ===========  ===========  =========  ======
corner  code  VTUNE  1.25 MHz     2.5 MHz      3.75 MHz     5 MHz        7.5 MHz      crossover  margin
======  ====  =====  ===========  ===========  ===========  ===========  ===========  =========  ======
slow    7     1.0 V               8.24 dB,     3.87 dB,     0.72 dB,     −5.49 dB,    5.24 MHz   79.2°
                                  −94.9°       −97.8°       −99.6°       −109.3°
slow    0     1.0 V               10.62 dB,                 3.49 dB,     −1.69 dB,    6.57 MHz   79.7°
                                  −93.3°                    −96.2°       −102.2°
tt      7     0.2 V  12.92 dB,    6.36 dB,                  −1.03 dB,    −7.01 dB,    4.54 MHz   82.8°
                     −92.4°       −93.0°                    −97.8°       −104.2°
fast    3     0.2 V  11.56 dB,    5.08 dB,                  −2.33 dB,    −8.34 dB,    4.02 MHz   82.9°
                     −92.3°       −93.4°                    −98.8°       −105.9°
======  ====  =====  ===========  ===========  ===========  ===========  ===========  =========  ======

A run at slow, code 7, VTUNE 0.2 V before the final sweep, with tones at 2.5, 5, 7.5 and 10 MHz, gave a crossover of 5.05 MHz with 78.2 degrees of margin, and −14.2 dB at −145.8 degrees at 10 MHz, where the higher poles take over.

The loop crosses over at 4.0 to 6.6 MHz with about 80 degrees of margin at every corner. That is above the 3 MHz at tt and 4.5 MHz cold of the loop budget (copper-tank architecture, section "Budgets", paragraph "Loop"), with more margin than its 55 to 60 degrees. At slow the loop gain is 2.8 dB higher at code 0 than at code 7, and code 7 still gives the larger overshoot, so the rise of the overshoot towards code 7 does not come from the loop's margin. A linear model fitted to the slow row (an integrator crossing at 5.2 MHz with a zero at 10 MHz and a pole at 7.1 MHz) overshoots by 0.5 % after a step. The 6 % that remains at code 7 with the supply held at its mean (below) therefore comes from outside the small-signal loop. The VREF step also reaches VPK directly through the detector's lower tap and moves the bias of the varactors and of the bank's off-state plates, and the window before the step still holds the end of the amplitude step at the varactor bypass release near 250 ns. These paths were not separated.

Supply ripple in the peak
-------------------------

The 10 ns average takes the cycles whose middles fall within its window, which match one ripple period only to within a cycle, so some of the ripple's amplitude modulation, about ±6 % of the swing at slow, stays in the smoothed envelope and in its peak. The worst point was run again with the supply held at its mean (the deck's ripple parameter set to 0)::

    signoff sim bench/step_sweep.toml step --corner slow --at code=7 --at vtune=1.0 --at ripple=0

It read 6.05 % against 8.20 % with the ripple, with the swing before and after the step within 0.5 mV of the rippled run (0.7654 and 0.8409 Vpp), so the ripple's amplitude modulation adds about 2.2 points of the 8.2 % at the worst point.

CI step bench
-------------

bench/step.sp now defaults to code 7 and VTUNE 1.0 V, the worst point at slow, and the step bench of the sign-off runs there. ``signoff sim signoff/vco.toml step --corner slow,tt,fast``, run through a scratch configuration that includes signoff/vco.toml under another name, read 8.20 % at slow, 0.18 % at tt and 0.10 % at fast, the sweep's figures at that point, against the row's 15 %. The run stays 700 ns long.
