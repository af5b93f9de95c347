copper-tank datasheet
=====================

copper-tank is a 2.4 GHz LC oscillator hard macro for IHP SG13G2, made for the local oscillator of a 2.4 GHz ISM transceiver. It covers 2.36 to 2.52 GHz at every process, supply and temperature corner through a 3-bit capacitor bank and a fine-tuning input, holds its differential swing at 0.8 Vpp without trim, and runs from a 1.08 to 1.32 V supply that it shares with digital logic. It powers down on PD and raises READY a fixed number of clock cycles after PD falls, once the amplitude and the varactor bias have settled.

A complementary cross-coupled pair drives a tank made of a 2.0 nH inductor outside the drawn core, two MOS varactors AC-coupled to the tank, and a switched MIM bank. A PMOS tail sets the core current. The amplitude loop compares a rectifying peak detector with a matched replica detector in a two-stage Miller error amplifier, whose output VEA sets the current of the tail regulator vco_treg. The regulator drives the tail gate as a mirror of a quarter-size replica of the power switch and the tail, whose drain is held at the tail's drain, so that the tail gate follows supply ripple with the gain that holds the tail current. At ss, 85 °C and 1.08 V with code 7 and VTUNE near 0.2 V, below the band, the tail reaches its largest current before the swing reaches its set point, so the loop does not regulate there, the swing stays below 0.8 Vpp and the wake-up is longer than at the sign-off corners. The wake-up sequencer vco_seq is standard-cell logic clocked by CLK.

Block diagram
-------------

::

      VDD ──┬─ PD switch ─ vco_tail ◄ treg ◄ VEA ◄─ vco_ea ◄─┬─ VPK ─┐
            │                 │ VT          ▲                 └─ VRP ─┤
            │             vco_pair          └ start preset            │
   OUTP ◄───┼──────┬──────────┴──────────┬───► OUTN              vco_det ◄─ VREF
            │   vco_ind               vco_varactor ◄─ VTUNE, VREF    ▲
            │      └──── vco_bank ◄─ B[2:0]  (B[2:0] also re-bias)   │
            └─ vco_bias ◄─ IREF, PD ──► IBD, IBE, PDB, preset     OUTP, OUTN
   PD, CLK ─► vco_seq ─► READY

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - supply, shared with digital logic through the package
   * - OUTP, OUTN
     - output
     - tank
     - differential output, about 0.8 Vpp, for a next stage of about 50 fF on each side
   * - VTUNE
     - input
     - 0.2 to 1.0 V
     - fine tuning; the frequency rises with VTUNE
   * - B2, B1, B0
     - input
     - CMOS
     - bank code; each step adds one unit, so the frequency falls as the code rises
   * - PD
     - input
     - CMOS
     - power-down, active high; must be high while VDD rises
   * - IREF
     - input
     - 10 uA sunk
     - reference current, drawn in power-down too
   * - VREF
     - input
     - 0.90 V
     - reference voltage; sets the amplitude and the varactor bias
   * - CLK
     - input
     - CMOS, at most 32 MHz
     - sequencer clock; may run in power-down, where it is gated off
   * - READY
     - output
     - CMOS
     - high once the amplitude and the varactor bias have settled after PD falls; low while PD is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply VDD, through 0.5 ohm and 1 nH of package
     - 1.08
     - 1.20
     - 1.32
     - V
   * - supply ripple at 100 MHz
     -
     -
     - 25
     - mVpp
   * - junction temperature
     - −40
     - 27
     - 85
     - °C
   * - VREF, through 100 ohm
     -
     - 0.90
     -
     - V
   * - IREF
     -
     - 10
     -
     - uA
   * - VTUNE, through 10 kohm
     - 0.2
     -
     - 1.0
     - V
   * - CLK frequency
     -
     - 32
     - 32
     - MHz
   * - load on OUTP and on OUTN
     -
     - 50
     -
     - fF

The process corners are tt (1.20 V, 27 °C), slow (ss with the worst-case passives, 1.08 V, −40 °C) and fast (ff with the best-case passives, 1.32 V, 85 °C). Outside sign-off every block was also run at the crossings of these corners (ss with best-case passives, ff with worst-case passives, ss at 85 °C and 1.08 V, ff at −40 °C and 1.32 V), as the crossings record describes, at commits e0fa3e1 and 1039c77, before the coil's feed lines and the tail regulator.

Functional description
----------------------

Power-up and power-down
~~~~~~~~~~~~~~~~~~~~~~~

PD must be high while VDD rises, as from a register that resets to 1. The macro has no power-on reset of its own, because one would stay on in power-down. PD resets every flip-flop of the sequencer asynchronously, so READY is low from the first moment that PD is high, whatever state the flip-flops powered up in. In simulation the RTL resets on a rising edge of PD, from 0 or unknown. A PD that is high from time zero with no such edge leaves every flip-flop and READY unknown, also after PD falls, so a testbench must give PD that edge.

In power-down the tail's power switch is open, every bias mirror except the start preset is off, the varactor gates are tied to VREF, and CLK is gated off at the sequencer's input. IREF keeps flowing into the macro in power-down, because the start preset is fed from it. CLK may keep running.

Wake-up and READY
~~~~~~~~~~~~~~~~~

When PD falls, the start preset has already brought the tail gate near its working level, so the tail conducts as soon as its power switch closes and the error amplifier only trims the current. The varactor bias bypass holds the gates at VREF until the amplitude has built up, and releases them about 160 to 240 ns after PD falls. The sequencer synchronises PD's release in two flip-flops, then counts N = 8 cycles of CLK and raises READY on the next edge. READY therefore rises on the eleventh rising edge of CLK after PD falls, 312 to 344 ns later at 32 MHz, which covers the latest bypass release with margin. READY falls at once when PD rises, and a PD pulse shorter than a clock cycle restarts the count.

After the bypass release the varactor gates sit a few millivolts off VREF and relax with the time constant of their megohm bias (11 to 31 us over the corners), which leaves the frequency up to about 1.5 MHz from its final value at READY. A PLL that locks after READY sees this tail as a slow frequency drift.

Bank code and VTUNE
~~~~~~~~~~~~~~~~~~~

The bank code may change while the macro runs. Each edge on B0 to B2 closes the varactor bias bypass for about 45 ns, so the gates return to VREF after the tank's common mode has followed the new code. A VTUNE step is seen in full at first and relaxes towards the static curve with the varactor bias's pole and zero, since the gates are AC-coupled.

Electrical characteristics
--------------------------

Min and max are the extremes over the three corners, and typ is tt, unless the conditions say otherwise. The source column says whether a figure comes from the extracted layout of the core (with the detector, error amplifier, bias and tail regulator from their schematics), from a schematic, or from the Verilog-A model, and names its run. CI is the clean-clone CI run of commit 4036bc5, the circuit with the tail regulator (`make test`, that is `signoff run` on signoff/vco.toml and signoff/core.toml). Char. is `make characterise` at commit 83c48a6, recorded in doc/characterisation.rst, which was made before the coil's feed lines, the wider NMOS pair, the trimmed fixed capacitor and the tail regulator and was not run again. The four sideband rows miss the project's own limits, as the section on supply ripple tells.

.. list-table::
   :header-rows: 1
   :widths: 28 24 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - lowest frequency
     - code 7, VTUNE 0.2 V
     - 2.125
     - 2.189
     - 2.249
     - GHz
     - extracted, CI (tuning)
   * - highest frequency
     - code 0, VTUNE 1.0 V
     - 2.594
     - 2.659
     - 2.710
     - GHz
     - extracted, CI (tuning)
   * - gap in 2.36 to 2.52 GHz over codes and VTUNE
     -
     -
     - 0
     - 0
     - MHz
     - extracted, CI (tuning)
   * - frequency pushing
     - 1.08 to 1.32 V, code 3, worst VTUNE
     - 1.33
     - 2.17
     - 2.17
     - MHz/V
     - extracted, CI (pushing)
   * - frequency pushing at codes 0 and 7
     - as above
     -
     -
     - 3.4
     - MHz/V
     - extracted, `make crossings` at e0fa3e1 (doc/crossings.rst), before the feed lines, the wider pair and the tail regulator
   * - tuning gain at 1 MHz against its static value
     - worst of VTUNE 0.2, 0.6 and 1.0 V
     - 0.879
     - 0.893
     - 0.894
     -
     - schematic of vco_varactor, CI (tune_ac)
   * - pole and zero of the varactor bias
     -
     - 5.2, 6.0
     - 8.5, 9.5
     - 14.3, 16.0
     - kHz
     - schematic of vco_varactor, CI (tune_ac)
   * - differential amplitude
     - code 3, VTUNE 0.6 V, 25 mVpp ripple
     - 0.787
     - 0.800
     - 0.804
     - Vpp
     - extracted, CI (osc)
   * - differential amplitude over codes and VTUNE
     -
     - 0.768
     -
     - 0.798
     - Vpp
     - extracted, CI (tuning)
   * - differential amplitude under mismatch
     - tt, 16 samples, mean ± 3 sigma
     - 0.752
     - 0.798
     - 0.844
     - Vpp
     - extracted, CI (osc)
   * - supply current, running
     - code 3, VTUNE 0.6 V
     - 1.171
     - 1.245
     - 1.398
     - mA
     - extracted, CI (osc)
   * - supply current of the tail regulator, included above
     -
     - 0.255
     - 0.273
     - 0.322
     - mA
     - schematic of vco_treg and vco_tail, CI (treg_ac)
   * - supply current in power-down, VDD
     - fast (ff, 1.32 V, 85 °C), CLK running
     -
     -
     - 1.82
     - uA
     - extracted, CI (pd)
   * - supply current in power-down, VDD
     - tt, 1.20 V, 27 °C
     -
     - 0.97
     -
     - uA
     - extracted, Char., before the tail regulator
   * - current into IREF in power-down
     - 45 process, supply and temperature corners
     - 9.96
     -
     - 9.97
     - uA
     - extracted, Char., before the tail regulator
   * - FM sideband of supply ripple
     - 25 mVpp at 100 MHz, code 3, VTUNE 0.6 V
     - −53.9
     - −53.9
     - −44.5
     - dBc
     - extracted, CI (spur)
   * - FM sideband of supply ripple
     - 25 mVpp at 20 MHz, as above
     - −45.0
     - −45.0
     - −36.9
     - dBc
     - extracted, CI (spur)
   * - larger spectral sideband of supply ripple
     - 25 mVpp at 100 MHz, as above
     - −43.3
     - −43.3
     - −33.5
     - dBc
     - extracted, CI (spur)
   * - larger spectral sideband of supply ripple
     - 25 mVpp at 20 MHz, as above
     - −37.6
     - −37.6
     - −33.0
     - dBc
     - extracted, CI (spur)
   * - wake-up, PD release to amplitude within 10 %
     - code 3, 1 mV imbalance
     - 90
     - 105
     - 121
     - ns
     - extracted, CI (wakeup)
   * - wake-up, PD release to amplitude within 10 %
     - codes 0 and 7, five processes at 1.20 V and 27 °C, tt at 1.08 and 1.32 V and at −40 and 85 °C
     - 40
     -
     - 123
     - ns
     - extracted, Char., before the tail regulator
   * - peak amplitude during wake-up
     - code 3, largest swing in any 1 ns
     - 1.22
     - 1.22
     - 1.30
     - Vpp
     - extracted, CI (wakeup record)
   * - varactor bias bypass release after PD falls
     -
     - 159
     - 197
     - 239
     - ns
     - extracted, CI (wakeup)
   * - varactor gate mean against VREF after the release
     -
     - 2.8
     - 2.8
     - 7.3
     - mV
     - extracted, CI (wakeup)
   * - READY after PD falls
     - CLK 32 MHz
     - 312
     - 331
     - 344
     - ns
     - min and max by design (11 clock edges); typ extracted, CI (wakeup)
   * - READY after the amplitude has settled
     -
     - 210
     - 226
     - 241
     - ns
     - extracted, CI (wakeup)
   * - READY after the bypass release
     -
     - 92
     - 134
     - 172
     - ns
     - extracted, CI (wakeup)
   * - error amplifier phase margin
     -
     - 96.6
     - 101.4
     - 105.9
     - deg
     - extracted, CI (eamp)
   * - overshoot after a 10 % VREF step
     - code 7, VTUNE 1.0 V
     - 0.10
     - 0.10
     - 2.3
     - %
     - extracted, CI (step)
   * - phase noise at 1 MHz, core and tank (estimate from .noise)
     -
     - −119.7
     - −117.7
     - −116.8
     - dBc/Hz
     - extracted, CI (pnoise)
   * - phase noise at 1 MHz with the amplitude loop's term (estimate, open-loop bound)
     -
     - −95.3
     - −87.1
     - −85.3
     - dBc/Hz
     - extracted, CI (pnoise)
   * - model against transistors, frequency, worst of 7 points
     -
     - 0.16
     - 0.22
     - 0.22
     - %
     - model and extracted, CI (model)
   * - model against transistors, wake-up time, worst of 3 points
     - codes 0, 3 and 7 at VTUNE 0.2, 0.6 and 1.0 V
     - 8.4
     - 8.4
     - 19.0
     - %
     - model and extracted, CI (model)

Tuning
------

.. figure:: datasheet_tuning.png

   Frequency against bank code at both ends of VTUNE at the three corners, extracted core, from the records of the tuning bench in the CI run of 4036bc5 (`python3 -m ctank.datasheet_plots`). The grey band is 2.36 to 2.52 GHz.

Each bank step moves the frequency by 38 to 68 MHz, less at the higher codes, and VTUNE covers 2.0 to 2.6 steps, so the codes overlap at every corner. The varactor gates are AC-coupled to the tank and biased from VREF through 4 Mohm. A VTUNE change is therefore seen in full at first, and the tuning gain then relaxes towards its static value with the bias's pole and zero (5 to 16 kHz over the corners). At 1 MHz the gain is at least 0.88 of its static value, so a PLL of a few hundred kilohertz bandwidth sees a nearly flat gain, with a pole-zero doublet below its crossover and a slow settling tail after a large VTUNE step.

Supply pushing
--------------

.. figure:: datasheet_pushing.png

   Frequency against supply at VTUNE 0.2, 0.6 and 1.0 V at the three corners, code 3, extracted core, from the records of the pushing bench in the CI run of 4036bc5. Each curve is referred to its value at 1.20 V.

Pushing is at most 2.2 MHz/V at code 3 in the CI run, and was at most 3.4 MHz/V at codes 0 and 7 in the crossings record of e0fa3e1, made before the feed lines, the wider pair and the tail regulator, well within the specification's 25 MHz/V and its stretch goal of 10 MHz/V.

Wake-up and READY
-----------------

.. figure:: datasheet_wakeup.png

   Differential amplitude and READY after PD release at the three corners, code 3, 1 mV imbalance, extracted core with vco_seq through d_cosim, from the records of the wakeup bench in the CI run of 4036bc5.

The amplitude overshoots during wake-up, to 1.22 to 1.30 Vpp over the three corners (CI). On the circuit before the tail regulator the note on the wake-up overshoot traced it to the detector's outputs, which sit near VREF in power-down and take about 40 ns to slew to their working level, while the error amplifier's input stage has no headroom and lets VEA drift towards more tail current. That cause was not traced again with the regulator. The overshoot has decayed by the end of the wake-up time given above, which counts it. A receiver that must not see it should wait for READY.

READY rises 331 ns after PD release in every run of the CI and the characterisation, because the sequencer counts clock edges. The count covers the latest varactor bypass release by at least 92 ns and the amplitude settling by at least 210 ns at the three sign-off corners. READY counts CLK edges, so CLK must not run faster than 32 MHz. In the sequencer's own bench around the model, READY never rose before the amplitude had settled for settling times up to 275 ns, and it rose too early only with a loop slowed until settling took about 350 ns. After the release, the varactor gates sit 3 to 7 mV off VREF, which leaves the frequency up to about 1.5 MHz from its final value, relaxing with the bias time constant (11 to 31 us). A bank-code change while running leaves a similar tail: in the tuning bench, which steps the code every 90 ns, the gates' mean lay at most 4.8 mV (slow), 4.5 mV (tt) and 9.4 mV (fast) off VREF in the last 20 ns before each step, about 2 MHz of frequency at most, relaxing in the same way.

The wake-up time does not depend on the initial imbalance between 10 uV and 10 mV, nor on how long PD was held, in the model's sweeps of the characterisation (doc/characterisation.rst), made with the model fitted to the circuit before the tail regulator. The characterisation gives the wake-up time and READY margin over process, supply and temperature at codes 0 and 7.

Power-down
----------

.. figure:: characterisation_pd.png

   Power-down current into VDD against temperature at 1.32 V for the five processes, extracted core with the routed sequencer as kit standard cells and CLK running, from `make characterise` at 83c48a6 (doc/characterisation.rst), before the feed lines, the wider pair and the tail regulator.

The power-down current into VDD is 1.82 uA at fast (ff, 1.32 V, 85 °C) in the CI run, of which the routed sequencer takes about 0.32 uA with CLK running (a one-off run of its routed netlist at 4ed7b39, whose sequencer is unchanged since). The characterisation found its largest value, 1.79 uA, at the same corner, before the tail regulator. IREF keeps drawing 9.97 uA in power-down (CI, fast; 9.96 to 9.97 uA over the characterisation's 45 corners), because the start preset is fed from it, and this current is not included in the VDD figure. A deeper power-down that also turns off IREF is left to the system, which can switch off the reference source.

Supply ripple
-------------

The tail regulator's replica gives the tail gate the gain 1 + g_ds/g_m from VDD that holds the tail current, because a PMOS cascode holds the replica's drain at VT and so gives it the tail's V_SD.

With 25 mVpp of ripple on the supply, the output still carries the sidebands given in the table above, −33 to −54 dBc. They miss the project's own limits (FM at most −60 dBc at 100 MHz and −50 dBc at 20 MHz, spectral at most −50 dBc at both) at every corner. The rejection of the ripple at the tail gate is 9.3 to 18.0 dB in treg_ac, against the project's own 30 dB at 20 MHz and 25 dB at 100 MHz. All six rows stand open after three recorded attempts (the note on the supply-ripple attempts). A system that needs lower sidebands must keep ripple at these frequencies off the macro's supply.

Wake-up sequencer
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - count N after the synchroniser
     - 8 clock cycles
   * - READY after PD falls at 32 MHz
     - 11 rising CLK edges, 312 to 344 ns
   * - routed block
     - 32 cells, 611.5 um² of cells, 100.8 × 102.1 um core
   * - worst setup and hold slack, slow and fast Liberty, 5 % derate
     - 15.24 ns and 0.12 ns
   * - routing DRC and antenna violations
     - 0

The figures of the routed block come from `make flow_report` in the CI run of 4036bc5, which takes vco_seq through the kit's stock OpenROAD flow.

Verilog-A model
---------------

model/vco.va (module vco_model) has the ports of the macro and one more, ENV, which carries the differential amplitude envelope. It is fitted at each corner by the model bench from block runs of the same netlists that the sign-off simulates and compared with a transistor reference on the macro, in frequency at seven points of the tuning plane and in wake-up time from three points (code 0 at VTUNE 0.2 V, code 3 at 0.6 V, code 7 at 1.0 V). In the CI run of 4036bc5 its frequency lies between 0.23 % low and 0.06 % high at every point, and its wake-up within 19.0 % of the transistors' (at slow, where the model wakes late; 8.4 % at tt and 10.1 % at fast). It holds the varactor bias bypass at release, but does not close it on a bank-code change. Its default parameters are the fit at tt of the circuit before the tail regulator.

Inductor and feed lines
-----------------------

The tank inductor is not part of the drawn core. The macro is designed for a 2.0 nH differential coil with at most 2.56 ohm of series loss at its terminals at every temperature from −40 to 85 °C (Q of at least 12 at 2.44 GHz), placed so that two TopMetal2 feed lines, 100 um long and 10 um wide at a 40 um pitch, join its terminals to the core's straps. The core sees the coil and the feed lines together at its straps:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Source
   * - coil, at its terminals
     - 2.0 nH, at most 2.56 ohm in series from −40 to 85 °C
     - vco_ind, a lumped model
   * - each feed line, self inductance and coupling
     - 65.2 pH, k = 0.297
     - vco_feed, from the floorplan's geometry
   * - feed lines, loop inductance
     - 91.7 pH
     - same
   * - each feed line, series resistance at 2.44 GHz
     - 0.202 ohm at 27 °C (0.151 at −40 °C, 0.247 at 85 °C)
     - same, highest TopMetal2 sheet resistance
   * - each feed line, capacitance to the substrate
     - 10 fF, split between its ends
     - same
   * - at the straps, differential
     - 2.092 nH, 2.96 ohm in series at 27 °C
     - sum of the above

A coil or feed line of another length moves the band. With the values above the band's edges lie 74 MHz or more beyond 2.36 and 2.52 GHz in the CI run of 4036bc5 (highest frequency 2.594 GHz at slow), so the strap inductance may be about 6 % larger before the band's upper edge is lost.

Layout
------

.. figure:: vco_core_layout.png

   The drawn core, 72,098 um², from `make layout_plot` at commit 4036bc5.

The core holds the pair, the tail, the varactor network and the bank. The 2.0 nH inductor is outside it, and OUTP and OUTN leave on two TopMetal2 straps mirrored about the core's vertical centre line. The detector, error amplifier, bias, tail regulator and sequencer are not drawn in this macro.
