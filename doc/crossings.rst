Crossings of the corners
========================

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, on the extracted core with the other blocks from their schematics. The command was `signoff run -j 2 bench/crossings.toml` (what `make crossings` runs, on two cores) at commit e0fa3e1. Every row held.

=========  =======  ======  =====  ==========
crossing   process  supply  temp.  passives
=========  =======  ======  =====  ==========
ss_bcs     ss       1.08 V  −40 C  bcs
ff_wcs     ff       1.32 V  85 C   wcs
ss_hot     ss       1.08 V  85 C   typical
ff_cold    ff       1.32 V  −40 C  typical
=========  =======  ======  =====  ==========

===========================================  ============  ======  ======  ======  =======
figure (bench)                               limit         ss_bcs  ff_wcs  ss_hot  ff_cold
===========================================  ============  ======  ======  ======  =======
differential Vpp (osc), V                    0.68 to 0.92  0.791   0.801   0.808   0.798
frequency at code 3, VTUNE 0.6 V (osc), GHz                2.571   2.311   2.440   2.431
supply current (osc), mA                                   0.793   1.173   0.968   0.925
lowest frequency (tuning), GHz               at most 2.36  2.304   2.107   2.206   2.195
highest frequency (tuning), GHz              at least 2.52 2.764   2.541   2.653   2.648
widest gap in the band (tuning), MHz         0             0       0       0       0
smallest Vpp (tuning), V                     at least 0.68 0.773   0.777   0.785   0.777
largest Vpp (tuning), V                      at most 0.92  0.805   0.798   0.815   0.793
varactor gates against VREF (tuning), mV     at most 10    8.55    1.85    7.97    3.33
error amplifier phase margin (eamp), deg     at least 50   76.4    94.8    81.2    94.4
wake-up (wakeup), ns                         at most 250   76.1    125.8   90.2    75.0
bypass release after PD (wakeup), ns                       163.8   237.1   201.0   195.1
varactor gates after release (wakeup), mV    at most 10    6.27    2.20    5.67    5.47
power-down current (pd), uA                  at most 2     0.861   1.469   0.816   1.071
tuning gain at 1 MHz (tune_ac)               at least 0.85 0.852   0.917   0.875   0.939
===========================================  ============  ======  ======  ======  =======

The band edges are tightest where process and passives pull apart: ff with wcs passives still reaches 2.541 GHz at code 0, and ss with bcs passives reaches 2.304 GHz at code 7. The tuning gain at loop rates is lowest with bcs passives, whose smaller coupling capacitors give 0.852 at ss. At ff with wcs passives the bypass releases 237 ns after PD, 5 ns before the first window of the tuning bench and 17 ns inside the final window of the osc bench, so both still measure while the release settles. The gates' offset there stayed at 1.85 mV.

Pushing at codes 0 and 7
------------------------

The pushing bench ran at bank codes 0 and 7 at tt, slow and fast with `signoff run -j 2 bench/pushing_codes.toml` at the same commit. Its deck then ended exactly at the end of its last window, so the post-processing refused the window as lying outside the record and the run printed no figure. The figures below come from the same records with `python3 -m ctank.post pushing` and the last window ending at 589.99 ns in place of 590 ns; the deck now runs 1 ns longer. Pushing is the largest frequency change per volt between the three supplies at VTUNE 0.2, 0.6 and 1.0 V.

=============  ==========  ====  ====  ====
code           limit       tt    slow  fast
=============  ==========  ====  ====  ====
0, MHz/V       at most 25  0.53  2.65  1.01
7, MHz/V       at most 25  3.40  2.74  1.35
=============  ==========  ====  ====  ====

Every code stays far inside the specification's 25 MHz/V and also inside the stretch goal of 10 MHz/V.

With the sequencer
------------------

The record above predates the wake-up sequencer. Once vco_seq was in the benches (in Icarus through d_cosim in the wakeup bench, and as its routed netlist of kit standard cells with CLK running in the pd bench), those two benches were run again at the four crossings with `signoff sim bench/crossings.toml BENCH --corner C` at commit 1039c77, on the extracted core. Every row held, and READY rose after the amplitude had settled and after the bypass release at every crossing.

=====================================  ===========  ======  ======  ======  =======
figure                                 limit        ss_bcs  ff_wcs  ss_hot  ff_cold
=====================================  ===========  ======  ======  ======  =======
wake-up (wakeup), ns                   at most 250  76.3    130.9   95.1    75.0
READY after the amplitude settles, ns               254.8   200.2   236.0   256.0
bypass release after PD, ns                         163.8   237.1   201.0   195.1
READY after the bypass release, ns                  167.2   94.0    130.0   136.0
varactor gates after release, mV       at most 10   6.28    2.20    5.68    5.47
power-down current (pd), uA            at most 2    0.861   1.785   0.823   1.083
current into IREF in power-down, uA                 9.956   9.967   9.958   9.964
=====================================  ===========  ======  ======  ======  =======

The wakeup bench now runs 400 ns, so that READY falls inside it, and judges the settled amplitude over its last 50 ns. The wake-up times differ from the record above by up to about 5 ns (ff_wcs and ss_hot).
