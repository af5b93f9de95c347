Model wake-up across the band
=============================

The model bench judges wake-up agreement at three points spread over the band at every corner: bank code 0 at VTUNE 0.2 V, code 3 at 0.6 V and code 7 at 1.0 V. Each point is a wake-up from power-down of the transistor macro and of the model in the same surroundings, and the model's wake-up row takes the worst of the three. The first point is the start of the frequency run, the other two are runs of their own, 275 ns long.

Judged that way, the model fitted as at 036c89d woke up to 75 % early at slow (code 3, VTUNE 0.6 V) and 31 % early at tt (code 7, VTUNE 1.0 V), against the specification's 20 %. It still agreed within 6 % at slow at code 0 and VTUNE 0.2 V, the one point that the bench used before.

What the model lacked
---------------------

The block runs that fit the model hold the tank's common mode and the varactor bypass at their running states, so the model missed two transients of the release. The model bench's reference decks, rerun with more nodes saved (code 7 at VTUNE 1.0 V at tt, code 3 at VTUNE 0.6 V at slow, extracted core of 036c89d with the feed lines, the other blocks as schematics), showed both.

- The tank's common mode rises from VSS to about 0.39 V (0.44 V at slow) within 6 ns of release, as the tail starts. The varactor gates follow through their coupling capacitors by about 85 % of the step, to 1.18 V at tt and 1.23 V at slow, and return to VREF through the closed bias bypass with a time constant of about 13 ns at tt and 20 ns at slow. While they are high the varactors sit nearer inversion. At VTUNE 0.6 V the fitted C-V law puts that at up to 7 % more to the tank capacitance during the growth at slow, and the coil's share of the tank loss grows with it. The closed bypass also loads the tank by about 0.06 mS at tt. In both runs the model's amplitude grew from the kick 1.3 to 1.7 times as fast as the transistors', fastest against them at slow, code 3, where the negative conductance exceeds the loss by least. It reached its amplitude before the loop had drifted far, and so overshot little and settled early.
- The detector's common mode decides when the error amplifier's input stage regains headroom. At release the amplifier's input pair lifts it from 0.88 to 1.00 V (tt), and it starts to slew down only about 14 ns after release, once the detector's bias is up. The detector's release run had neither the amplifier as its load nor a rising tank common mode, so the model's common mode fell at once from 0.90 V and the amplifier regained headroom about 20 ns early. Its output then drifted less towards more tail current while starved, and the amplitude overshot to 0.84 Vpp at tt, code 7, where the transistors reached 0.93 Vpp.

How it was mended
-----------------

The model (module vco_model) gained four continuous states and six parameters, each fitted at every corner from block runs that the reference does not use.

========================  =========================================================  ============================================
Parameter                 Meaning                                                     Block run
========================  =========================================================  ============================================
tbyp                      bypass release after PD falls (an RC that opens it at       core released from power-down, tank nodes
                          half way)                                                   held at a common mode rising from VSS
kgc, taug                 share of a tank common-mode step at the varactor gates,     same run, fitted on the gates' offset from
                          and their return to VREF while the bypass is closed         VREF up to the bypass release
gbyp                      tank loss of the closed bypass                              tank runs at code 0, VTUNE 0.15, 0.6 and
                                                                                      1.05 V with the release delay held empty
dlift, tdly               detector common mode's lift at release and the delay        detector release, now loaded by the error
                          before its slew                                             amplifier and with the rising common mode
========================  =========================================================  ============================================

The tank's common mode now sits near VSS in power-down. The gate offset enters the varactor's capacitance law as a shift of its bias, and gbyp adds to the tank loss while the bypass is closed. The error amplifier's release fit replays the new detector record, so its headroom level, recovery and drift follow the lifted and delayed common mode. At tt the fit gives tbyp 196 ns, kgc 0.85, taug 13 ns, gbyp 0.059 mS, dlift 0.13 V and tdly 14 ns, at slow 239 ns, 0.87, 20 ns, 0.032 mS, 0.10 V and 15 ns, and at fast 161 ns, 0.81, 8.5 ns, 0.128 mS, 0.16 V and 12 ns.

The coil's inductance and series loss now include the feed lines of vco_feed: the loop inductance 2 (L − M) of 91.7 pH and the two runs' resistance at the corner's temperature (0.404 ohm at 27 C, with tc1). The tank runs keep the feed lines with their coil ends open, so the runs' wire capacitance counts in the tank while their inductance and loss belong to the coil.

Results
-------

Wake-up times in ns (transistors, model and the model's error) from `signoff sim build/h_model/vco.toml model --corner C` on the working tree on top of 6dd7143, extracted core with the other blocks as schematics. The columns before the fix run the model and fit of 036c89d, from its own block runs, against the transistor runs of the same command. A one-off script made them and was not kept.

======  ===============  ===========  ======================  ======================
Corner  Point            Transistors  Model before            Model after
======  ===============  ===========  ======================  ======================
slow    code 0, 0.2 V    86.9         81.9 (−5.8 %)           94.5 (+8.7 %)
slow    code 3, 0.6 V    76.4         19.0 (−75.1 %)          83.3 (+9.0 %)
slow    code 7, 1.0 V    84.2         70.4 (−16.4 %)          78.3 (−7.0 %)
tt      code 0, 0.2 V    98.1         84.5 (−13.9 %)          95.4 (−2.7 %)
tt      code 3, 0.6 V    94.4         79.8 (−15.5 %)          90.8 (−3.8 %)
tt      code 7, 1.0 V    85.4         59.3 (−30.5 %)          81.4 (−4.7 %)
fast    code 0, 0.2 V    112.4        97.7 (−13.1 %)          109.0 (−3.1 %)
fast    code 3, 0.6 V    110.0        93.5 (−15.1 %)          104.1 (−5.4 %)
fast    code 7, 1.0 V    104.5        88.4 (−15.4 %)          98.2 (−6.0 %)
======  ===============  ===========  ======================  ======================

The worst errors are now 9.0 % at slow, 4.7 % at tt and 6.0 % at fast. The frequency error over the seven points of the frequency run is 0.21 %, 0.22 % and 0.24 %, and the model_fit bench gives band edges of 2.131 and 2.596 GHz at slow, 2.195 and 2.660 GHz at tt, and 2.255 and 2.711 GHz at fast.

The two transistor wake-ups and the new block runs add about 180 s of CPU time a corner. In the first runs above the whole bench also took about 270 s at slow for the core's block runs alone, because the tank runs kept the feed lines' inductors with their coil ends open, and the 65 pH with the 5 fF wire load there rings near 300 GHz. The tank runs now drop the feed lines and keep their wire loads on the tank nodes, since the lines' inductance and loss are the model's coil in any case. That took the core's block runs to 64 s and the whole bench at slow from 813 to 503 s of CPU time, with every figure within 0.04 % of wake-up error and 0.004 % of frequency error of the run before (`signoff sim build/me/vco.toml model --corner slow`, same tree). The transistor reference runs go beside the fit in a second ngspice process, so the bench takes 5.6 minutes of wall time at slow.

The model has no bypass closing on a bank code change and no common-mode shift with the swing, so after release it holds its gate offset once the bypass has opened. Neither moves a wake-up or a frequency window of the bench.
