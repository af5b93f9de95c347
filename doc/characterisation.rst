Power-down and wake-up characterisation
=======================================

The macro's power-down current and its wake-up were measured beyond the three sign-off corners, on the extracted core with the detector, error amplifier and bias from their schematics. The power-down current was taken at every combination of process (tt, ss, ff, sf, fs), supply (1.08, 1.20 and 1.32 V) and temperature (−40, 27 and 85 °C) with typical passives, which makes 45 corners. Wake-up was taken at bank codes 0 and 7 at the five processes at 1.20 V and 27 °C, and at tt at the two supply ends and the two temperature ends. The only row that is judged is the specification's 2 µA of power-down current at its fast corner (ff, 1.32 V, 85 °C, bcs passives). Every other figure is information.

`make characterise` runs everything outside CI. It needs the artefacts that `make signoff` builds first (the extracted core, the compiled model and the sequencer's netlists), runs `signoff run bench/characterise.toml` with as many runs at once as CHAR_JOBS gives (6 by default), then the model decks, and then writes the tables and plots below with `python3 -m ctank.characterise`. A failed run is listed under its table, and `make characterise` then exits non-zero after the document has been written.

.. begin run

The whole characterisation took 96 CPU-minutes (5748 s): 95 CPU-minutes (5728 s) in signoff's runs and 20 CPU-seconds in the model runs. signoff's verdict was PASS.

.. end run

Power-down current
------------------

The pd bench holds PD high with CLK running at 32 MHz and the routed sequencer as the kit's standard cells. It averages the supply current over six clock periods after 112.5 ns. The current into IREF is the bench's 10 µA reference less what its 10 MΩ load takes, so it is the part of the reference current that still flows into the macro.

.. begin pd

At the specification's fast corner (ff, 1.32 V, 85 C, bcs passives) the power-down current is 1.788 uA against at most 2 uA, so the row is met.

Over the 45 corners with typical passives the largest power-down current is 1.787 uA, at ff_132_85.

The current into IREF in power-down lies between 9.956 and 9.967 uA.

Power-down current into VDD, uA. Run: `signoff run bench/characterise.toml -j 6`, commit 83c48a6, run on 2026-12-26T00:50:45Z. The core is its extracted layout, the detector, error amplifier and bias are their schematics.

=======  =======  =====  =====  =====
process  VDD (V)  -40 C  27 C   85 C
=======  =======  =====  =====  =====
tt       1.08     0.905  0.895  1.000
tt       1.20     0.972  0.965  1.085
tt       1.32     1.017  1.022  1.147
ss       1.08     0.862  0.831  0.823
ss       1.20     0.923  0.898  0.913
ss       1.32     0.980  0.958  0.976
ff       1.08     0.985  1.037  1.606
ff       1.20     1.055  1.120  1.712
ff       1.32     1.083  1.158  1.787
sf       1.08     0.936  0.931  1.119
sf       1.20     0.986  0.989  1.191
sf       1.32     1.008  1.015  1.230
fs       1.08     0.881  0.874  0.963
fs       1.20     0.951  0.945  1.059
fs       1.32     1.033  1.033  1.144
=======  =======  =====  =====  =====

Current into IREF in power-down, uA. Same run.

=======  =======  =====  =====  =====
process  VDD (V)  -40 C  27 C   85 C
=======  =======  =====  =====  =====
tt       1.08     9.960  9.961  9.963
tt       1.20     9.960  9.961  9.963
tt       1.32     9.960  9.961  9.963
ss       1.08     9.956  9.957  9.958
ss       1.20     9.956  9.957  9.958
ss       1.32     9.956  9.957  9.958
ff       1.08     9.964  9.965  9.967
ff       1.20     9.964  9.965  9.967
ff       1.32     9.964  9.965  9.967
sf       1.08     9.958  9.959  9.961
sf       1.20     9.958  9.959  9.961
sf       1.32     9.958  9.959  9.961
fs       1.08     9.962  9.963  9.965
fs       1.20     9.962  9.963  9.965
fs       1.32     9.962  9.963  9.965
=======  =======  =====  =====  =====

No run failed.

.. figure:: characterisation_pd.png

   Power-down current against temperature at 1.32 V. Run: `signoff run bench/characterise.toml -j 6`, commit 83c48a6, run on 2026-12-26T00:50:45Z. The core is its extracted layout, the detector, error amplifier and bias are their schematics.

.. end pd

The largest current is found at ff and 85 °C at every supply. The specification's fast corner with bcs passives gives the same current as ff at 1.32 V and 85 °C with typical passives, so the passives play no part in it. The current into IREF hardly moves over the corners. IREF stays a low-impedance input in power-down, so the reference current keeps flowing until the reference source itself is turned off.

Wake-up
-------

The wake-up benches release PD at 20 ns from a settled power-down state and kick the tank with a 1 mV differential imbalance 2 ns later. The sequencer runs in Icarus through d_cosim with CLK at 32 MHz. Wake-up is the time from PD release to the differential amplitude staying within 10 % of its settled value. The READY margin is the time from that point to READY's rising edge, so a negative margin means that READY rises before the amplitude has settled. The bypass release is the time from PD release until the varactor bias bypass lets go, and READY after bypass is the time from that release to READY.

.. begin wakeup

Run: `signoff run bench/characterise.toml -j 6`, commit 83c48a6, run on 2026-12-26T00:50:45Z. The core is its extracted layout, the detector, error amplifier and bias are their schematics, the sequencer in Icarus through d_cosim.

=======  =======  =========  ====  ============  =================  ===================  =======================  ===================
process  VDD (V)  temp. (C)  code  wake-up (ns)  READY margin (ns)  bypass release (ns)  READY after bypass (ns)  READY after PD (ns)
=======  =======  =========  ====  ============  =================  ===================  =======================  ===================
tt       1.20     27         0     99.8          231.3              197.2                133.9                    331.0
ss       1.20     27         0     101.1         230.0              196.8                134.2                    331.0
ff       1.20     27         0     100.4         230.7              196.8                134.2                    331.0
sf       1.20     27         0     100.1         231.0              209.0                122.0                    331.0
fs       1.20     27         0     99.0          232.0              180.0                151.0                    331.0
tt       1.08     27         0     101.5         229.6              198.9                132.2                    331.0
tt       1.32     27         0     99.3          231.8              196.0                135.1                    331.0
tt       1.20     -40        0     81.2          249.9              196.5                134.5                    331.0
tt       1.20     85         0     123.4         207.7              198.1                132.9                    331.0
tt       1.20     27         7     87.0          244.1              197.2                133.9                    331.0
ss       1.20     27         7     83.0          248.0              196.8                134.2                    331.0
ff       1.20     27         7     89.5          241.6              196.8                134.2                    331.0
sf       1.20     27         7     88.9          242.2              209.0                122.0                    331.0
fs       1.20     27         7     83.9          247.1              180.0                151.0                    331.0
tt       1.08     27         7     39.6          291.4              198.9                132.2                    331.0
tt       1.32     27         7     89.7          241.4              195.9                135.1                    331.0
tt       1.20     -40        7     72.3          258.7              196.5                134.5                    331.0
tt       1.20     85         7     107.5         223.5              198.1                132.9                    331.0
=======  =======  =========  ====  ============  =================  ===================  =======================  ===================

The longest wake-up is 123.4 ns and the smallest READY margin 207.7 ns.

No run failed.

.. end wakeup

READY rises at the same time after PD release in every run, because the sequencer counts CLK periods, so the READY margin only shows how early the amplitude settles. The bypass release follows the process, earliest at fs and latest at sf, and READY after bypass makes up the rest. Cold runs wake up faster and hot runs slower.

The wake-up time is not a smooth function of the conditions, because the amplitude overshoots its settled value by about as much as the 10 % band. At tt, 1.08 V and code 7 the envelope in the run's record peaks at 0.837 V against 0.780 V settled, inside the band, so wake-up ends at the first entry into the band. At 1.20 V the same code peaks at 0.970 V against 0.787 V, and the loop needs about 47 ns more to bring the amplitude back into the band.

Wake-up of the model
--------------------

The Verilog-A model (model/vco.va, module vco_model) was woken up in the wakeup bench's surroundings at tt, bank code 3 and VTUNE 0.6 V, with bench/model_wake.sp in plain ngspice. One sweep scales the kick from 10 µV to 10 mV with PD released after 20 ns. The other holds PD for 20 ns to 10 µs from the operating point before release, with a 1 mV kick. Wake-up is measured on OUTP and OUTN in the same way as in the transistor benches. The deck replaces the bench's trapezoidal supply ripple by a sine of the same 25 mV and 100 MHz, because a trapezoid edge that falls on a release after 10 µs stops ngspice with timestep too small. The model's defaults are its tt fit. Every figure in this section comes from the model and not from the transistors.

.. begin model

Run: `ngspice -b -D imbalance_mv=... -D hold_ns=... bench/model_wake.sp`, then `python3 -m ctank.post wakeup`, working tree at commit db108a7 (1 paths changed or new), run on 2026-12-26T01:07:11Z. Model: model/vco.va with its default parameters (sha256 eff1ad70549e).

Model: wake-up against the initial imbalance, PD released after 20 ns.

==============  ============
imbalance (mV)  wake-up (ns)
==============  ============
0.01            81.6
0.1             81.6
1               81.6
10              81.5
==============  ============

Model: wake-up against the power-down time before release, 1 mV imbalance.

====================  ============
power-down time (ns)  wake-up (ns)
====================  ============
20                    81.6
100                   81.6
1000                  81.6
10000                 81.6
====================  ============

No model run failed.

.. figure:: characterisation_model_imbalance.png

   Model: wake-up against the initial imbalance. Run: `ngspice -b -D imbalance_mv=... -D hold_ns=... bench/model_wake.sp`, then `python3 -m ctank.post wakeup`, working tree at commit db108a7 (1 paths changed or new), run on 2026-12-26T01:07:11Z. Model: model/vco.va with its default parameters (sha256 eff1ad70549e).

.. figure:: characterisation_model_hold.png

   Model: wake-up against the power-down time before release. Run: `ngspice -b -D imbalance_mv=... -D hold_ns=... bench/model_wake.sp`, then `python3 -m ctank.post wakeup`, working tree at commit db108a7 (1 paths changed or new), run on 2026-12-26T01:07:11Z. Model: model/vco.va with its default parameters (sha256 eff1ad70549e).

.. end model

In the model the wake-up time depends neither on the imbalance nor on the power-down time. The amplitude overshoots after the start, and the amplitude loop's settling, not the growth from the kick, sets the wake-up time. The model reaches its power-down state within its tpre of 1 ns, so a longer power-down changes nothing. How far the model's wake-up lies from the transistors' is the model check's own figure.
