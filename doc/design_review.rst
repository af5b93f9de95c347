Design review
=============

The plan was read against the specification before any circuit was drawn. Each finding below is a case that was worked through by hand and that failed. The table keeps the case, its severity, the fix carried into the circuit, and the bench or run that covers it. Rows C1 to C3 come from a second reading of the plan. C1 and C2 were run in the tuning and wake-up testbenches, failed as written in their first fix, and are met after a second. C3 is met by the power-up rule of the PD pin and the sequencer's reset test. Rows F1 to F10 come from a review of the first circuit. Rows G1 to G9 come from a review of the built macro on its extracted core, and T1 to T5 from a reading of the planned feed lines, ripple regulator, deep power-down and quiet loop; both are in the second table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With VEA parked at VDD in power-down, the error amplifier had to slew about 0.5 V at 2 V/us before the tail conducted, so wake-up took 360 to 600 ns.
     - high
     - A start preset in vco_bias holds VEA, and so the tail gate, near the working V_SG in power-down. A series power switch opens the tail instead. In power-down the amplifier's output stage is opened and its first-stage output is held at its running level by a diode at the output device's density, so the Miller capacitor keeps VEA where the preset put it at release.
     - wakeup at every corner, pd at fast
   * - R2
     - Loop poles placed against a 6 MHz crossover left 37 to 50 degrees of phase margin at the cold corners.
     - high
     - The amplifier's unity-gain frequency is near 1.3 MHz, the loop crosses over near 3 MHz, and the tail filter, detector and output poles sit at 50 MHz or more.
     - eamp and step at every corner
   * - R3
     - At the slow corner the static stack of the pair is about 1.1 V, above the 1.08 V supply, so the tail runs in triode.
     - high
     - The sizing tool fits V_T against L at every corner and prints the stacks. The tail is allowed into triode at slow and the loop sets its current as a resistor.
     - osc and tuning at slow, the sizing report
   * - R4
     - A DC-coupled inversion-mode varactor with its gate at the tank common mode steps near VTUNE = 0.16 V, so most of its span falls below the tuning range and gaps open inside the band.
     - high
     - Varactor gates are coupled through cap_cmim and biased from VREF through 4 Mohm of rhigh, which puts the step near 0.45 V.
     - tuning (gap, lowest and highest frequency) at every corner
   * - R5
     - With VEA referred to VSS, a supply step landed on the tail's V_SG beyond the filter corner and moved the core current by about 1.8 mA.
     - high
     - The amplifier's second stage is a PMOS from VDD and its first stage ends in a PMOS mirror, so VEA follows VDD. The pushing bench ramps the supply over 200 ns between levels.
     - pushing at every corner
   * - R6
     - A 1 mV imbalance applied at release rang down in about 1.3 ns, long before the core had gain, so growth started from numerical residue.
     - high
     - The benches kick 1 mV differential through two bench capacitors 2 ns after release, once the tail conducts.
     - osc and wakeup at every corner
   * - R7
     - A free-running 32 MHz clock in power-down costs about 4 uA in the sequencer's flip-flops.
     - high
     - The sequencer gates CLK with PD at its input through a latch of its own and an AND, since the kit's clock-gate cell toggles its own latch at 32 MHz and drew 0.47 uA of it (see the note on the sequencer's clock gate). The pd bench runs the routed sequencer as kit standard cells with CLK toggling.
     - pd at fast
   * - R8
     - With the replica gates tied straight to their tap, a VREF step reached VRP at once and VPK only after the detector's RC, giving 24 to 37% overshoot.
     - high
     - The replica has the same coupling capacitors (to VSS) and bias resistors as the detector, padded so that both follow a VREF step at the same rate.
     - step at every corner
   * - R9
     - The replica cancels V_GS but not the detector's rectification deficit, which is proportional to absolute temperature, so the amplitude drifted by about 10% over temperature.
     - medium
     - The replica runs at a higher current density, so its n·φt·ln(ratio) term cancels the deficit.
     - osc and tuning at every corner, amplitude_mismatch
   * - R10
     - A tail sized for 1.1 mA leaks 1.3 to 2.7 uA when off at the fast corner.
     - medium
     - A minimum-length PMOS power switch in series with the tail, sized from its own off-current.
     - pd at fast
   * - R11
     - At slow the error amplifier's input stack was exactly 1.08 V, and the set-point step took the input pair's tail out of saturation.
     - medium
     - The detector taps keep VRP at 0.25 V or less at slow. The sizing tool prints the stack at the 1.0675 V ripple trough with the step applied.
     - step at slow, the sizing report
   * - R12
     - A triode tail at slow passes the supply ripple into the core current, about ±34 mV of differential amplitude.
     - medium
     - A ±35 mV line in the amplitude budget and a VDD-referred VEA.
     - osc at every corner (it carries the ripple)
   * - R13
     - The fixes lengthen the transient runs beyond the first CPU budget.
     - medium
     - The benches were budgeted again and their measured CPU time is recorded in the README.
     - the CPU table of the README
   * - C1
     - The varactor gates are biased through 4 Mohm, so their mean voltage settles in about 8 us. A run that steps VTUNE or starts from power-down judges a C–V curve shifted from the settled one, and a 1.6 us pushing run sees the gates drift by tens of millivolts.
     - high
     - vco_varactor ties both gates to VREF through 4 um PMOS switches and 5 kohm in power-down and for about 180 ns after release, timed by an RC delay on PDB that a diode resets at once when PD rises again. The common-mode step at release and the shift as the swing builds up are absorbed while the switches are closed, so the gates' mean is at VREF when the 4 Mohm bias takes over. Each tuning point and each VTUNE value of the pushing bench is its own wake-up, and VTUNE is held within a run. The tuning bench prints the worst mean gate offset from VREF while oscillating, against the project's own 10 mV row: 16 mV at slow with the first bypass (1 um switches and 20 kohm, too slow to settle before release), at most 6.4 mV (fast) with the second, in the first circuit's CI run (schematic), and at most 9.4 mV (fast) in the CI run of the README's results (extracted). A VTUNE step in use still moves the gates, which then settle with the 8 us time constant.
     - tuning (varactor_bias_settled) and pushing at every corner
   * - C2
     - A 0.3 uA preset needs about 10 us to pull a 5 pF tail gate from VDD to its working level, so PD released 2 us after the supply rises finds the tail off.
     - medium
     - A PMOS follower in vco_bias pulls VEA down hard while it lies above the preset level and cuts itself off as it reaches it; its copy stack does not fit at slow, so the preset diode itself carries 0.5 uA (1/20 of IREF) to finish the charge within 2 us. The wakeup_rise bench also had to resolve its kick: it ran at 1 ns steps after release until a step pilot, an oscillator of its own not connected to the macro, held the step short. In the first circuit's CI run (schematic) the core then reached its amplitude 135, 46 and 92 ns after a release 2 us past the supply rise at slow, tt and fast, and 57 to 98 ns after a 50 ns PD pulse. Power-down current at fast rose from 0.99 to 1.44 uA, against 2 uA.
     - wakeup_rise and wakeup_pulse at every corner
   * - C3
     - With PD low while the supply rises, the sequencer's flip-flops power up in arbitrary states, and READY can be high before the tank oscillates.
     - high
     - PD must be high while VDD rises, as the pin table and the datasheet state (the register that drives PD resets to 1), and every flop of vco_seq is reset by PD asynchronously. A power-on reset of the macro's own was not chosen, because it would stay on in power-down, where the routed sequencer already takes 0.32 uA of the 2 uA. The reset test starts every register and the clock-gate latch in seeded random states, 0, 1 or unknown, for eight seeds, and counts every unknown or wrong READY sample.
     - seq (logic_reset, seq.reset_unknowns), with the planted fault that takes READY out of the reset; 0 unknown outputs in the CI run of the README's results
   * - F1
     - amplitude_mismatch ran its 16 seeds at tt only, while the specification asks for the amplitude under mismatch at every corner.
     - medium
     - `make mismatch` runs the same 16 seeds at slow and fast on the extracted core (bench/mismatch.toml), outside CI. doc/mismatch.rst keeps every sample.
     - `make mismatch`, doc/mismatch.rst
   * - F2
     - Pushing was measured at bank code 3 only, while codes 0 and 7 put the least and the most of the bank in the tank.
     - medium
     - `make crossings` also runs the pushing bench at codes 0 and 7 at tt, slow and fast (bench/pushing_codes.toml).
     - `make crossings`, doc/crossings.rst
   * - F3
     - The Leeson estimate left out the amplitude loop, whose detector, replica and amplifier noise moves the tail current and so the frequency.
     - medium
     - The pnoise bench adds the open-loop noise at VEA times the frequency's sensitivity to VEA, and stays labelled an estimate. In the CI run of the README's results (extracted core) the term dominates: −85 to −95 dBc/Hz at 1 MHz against −117 to −120 for the core and tank, so the stretch row is missed (see the note on the loop's phase noise). No circuit change is made for it yet.
     - pnoise at every corner
   * - F4
     - The sign-off took 257 CPU-min in a loaded clean-clone run, with tuning at 27 minutes a corner against a 15-minute limit for one run, before extraction.
     - high
     - Transient settings from a recorded study (doc/transient_settings.rst): trap at 5 ps for frequency, 10 ps for amplitude and time. A code change re-biases the varactor gates, so tuning is two wake-ups with the code stepped while running. Shorter osc, pushing, wake-up and step runs. The extracted core is simplified before simulation (fingers merged, resistor segments joined, couplings under 1 fF lumped), which took the core bench from about seven times the schematic's cost to about 1.3 times.
     - README CPU table from a clean-clone CI run under /usr/bin/time
   * - F5
     - The core's wire loads would have stayed in vco_core once it was drawn, so the extracted netlist would carry them twice.
     - medium
     - The wire loads left vco_core. The run from the core's straps to the off-core coil is an estimated 10 fF a side in ip/vco_blocks.sp. Every bench simulates the extracted core.
     - core_fmax, tuning and pushing on the extracted core at every corner
   * - F7
     - READY counted from amplitude settling alone could rise while the varactor bypass is still closed, and after the release the gates keep a few millivolts of offset that relax over microseconds.
     - medium
     - The wakeup bench prints the bypass release and the gates' mean offset after it at every corner. vco_seq counts N = 8 clocks (250 ns) after its two synchroniser stages, which covers the latest release (239 ns at slow), and the wakeup bench runs vco_seq beside the transistors with the project's own row ready_after_release. The datasheet states the frequency tail.
     - wakeup (ready_after_settle, ready_after_release) at every corner
   * - F8
     - The varactor gates are held by 4 Mohm and about 2 pF, so above about 20 kHz the tuning gain fell to 0.61 of its static value at VTUNE 0.2 V.
     - high
     - Coupling of four 24 um cap_cmim a side (about 6.8 times the varactor's largest capacitance), a 50 um² varactor, and the bypass rescaled to the 4 pF gate node (8 um switches, 2.5 kohm). The tune_ac bench (schematic of vco_varactor) gives at least 0.879 (slow) in the CI run of the README's results, against the project's own row of 0.85.
     - tune_ac (tuning_gain_at_loop_rates) at every corner; varactor_bias_settled
   * - F9
     - The release delay's node was reset through a diode to about V_T, so after a short power-down pulse the bypass released early.
     - medium
     - An NMOS switch on PD empties the delay node to VSS. The wakeup_pulse bench prints the release and the gates' mean offset after it, with the project's own row of 10 mV.
     - wakeup_pulse (varactor_bias_after_pulse) at every corner
   * - F6
     - The power-down figure counts VDD only, while the bench's 10 uA IREF still flows into the macro in power-down for the start preset.
     - medium
     - The pd bench prints the IREF pin's current in power-down beside the VDD figure, and the datasheet and the characterisation state both. A deeper power-down that releases IREF is left to a later mode.
     - pd (iref_pd_ua, 9.97 uA at fast in the CI run of the README's results), `make characterise` (9.96 to 9.97 uA over 45 corners), the datasheet
   * - F10
     - A model reference at VTUNE 0.2 and 1.0 V sits on the flat ends of the C–V curve. Where the tuning gain peaks, near VTUNE 0.45 V, a model whose step lies 40 mV off is 8 to 15 MHz out and still passes at every reference point.
     - medium
     - The model bench's transistor reference adds code 3 at VTUNE 0.45 V, and its fit's block runs use VTUNE 0.15, 0.3, 0.4, 0.5, 0.6, 0.8 and 1.05 V, none of the reference points. The reference is one wake-up at each corner with the code and VTUNE stepped while running, re-biased by each code change.
     - model (model_frequency, model_wakeup) at every corner: 0.16 to 0.22 % and, as the worst of three wake-ups, 8.4 to 19.0 % in the CI run of the README's results

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G7
     - The sequencer's bench wrote the absolute path of its compiled design into the d_cosim line, which ngspice lowers in case. In a clone under a folder with capitals Icarus could not open the file and logic_bench read 13 failures, and in the planted fault's rerun a case hung with ngspice idle until signoff's time-out.
     - high
     - The bench links the design into its run folder under a lower-case name and refuses a deck whose d_cosim line holds a path or a capital. A line of output that tells of a file not opened, or of co-simulator port counts that differ from the instance's, ends the run and voids the case, so the state that hung now fails at set-up. The cause of the hang is in the note on the sequencer's bench in a folder with capitals.
     - seq in CI; tests of the deck from a root with capitals and of an unopened file; the clean-clone CI run under a folder with capitals
   * - G1
     - The coil's feed lines carried no inductance or loss. With them the extracted core read 2.519 GHz at slow, code 0, VTUNE 1.0 V, and the pair's negative conductance at slow fell to 1.55 times the tank loss against the sizing rule of twice.
     - high
     - vco_feed holds the two TopMetal2 runs with their self and mutual inductance, AC resistance and capacitance from the floorplan's geometry, in every bench with the coil. XC1 is 26.2 um a side. The NMOS pair is 130/0.3 um, the widest in one row. The sizing rules still conflict, so the start-up margin at slow is a row of its own by transistors. The datasheet gives the inductance and loss at the straps.
     - core_fmax_margin (2.55 GHz) and core_start_margin (2) in core.toml, tuning_low_margin (2.33 GHz), tuning_low and tuning_high at every corner
   * - G4
     - The set-point step at slow read 16.8 to 18.3 % at code 7 against the 15 % row, while the CI bench ran at code 3, VTUNE 0.6 V, and the amplifier's own margin row could not see the loop gain's change with the tank loss.
     - high
     - The step post took a false peak at the record's end, where the 10 ns average spans only part of a ripple period. It now drops the smoothed points whose span runs past either end. With it the sweep over codes 0, 3, 5 and 7 and VTUNE 0.2, 0.6 and 1.0 V at the three corners reads at most 8.2 % (slow, code 7, VTUNE 1.0 V), and the loop crosses over at 4.0 to 6.6 MHz with 79 to 83 degrees of phase margin from tones injected at VEA, so the loop was not changed. The CI step bench runs at code 7, VTUNE 1.0 V. Held at its mean, the supply gives 6.1 % there, so the ripple adds about 2 points.
     - step at its worst point at every corner; `make step_sweep` and `make step_tone`, doc/step_sweep.rst
   * - G8
     - The model bench judged wake-up at one point only. From code 3 at VTUNE 0.6 V the model woke in 54 ns at slow against the transistors' 81.5 ns.
     - high
     - The model bench takes the worst of three wake-ups, code 0 at VTUNE 0.2 V, code 3 at 0.6 V and code 7 at 1.0 V. The model gained the varactor gates' kick from the tank's common mode at release and their return through the closed bypass, the bypass's tank loss, and the detector common mode's lift and delay at release, each fitted from block runs. The worst error is 9.0 % at slow, 4.7 % at tt and 6.0 % at fast in the runs of the note on the model's wake-up across the band.
     - model (model_wakeup) as the worst of three wake-ups at every corner
   * - G2
     - Supply ripple at 100 and 20 MHz reaches the tail current at rates that the loop cannot follow, which gives spectral sidebands of −32 to −34 dBc at ±100 MHz and down to −24 dBc at 20 MHz at slow.
     - high
     - The spur bench (one wake-up, 25 mVpp at 100 MHz and then at 20 MHz) prints the FM and the larger spectral sideband at each tone, against the project's own rows. vco_treg makes the tail a mirror of a quarter-size replica of the power switch and the tail whose drain is held at VT, so the gate follows VDD at 1 + g_ds/g_m. It improves the 20 MHz sidebands at every corner and loses at 100 MHz at slow; the four rows stay open at slow with their attempts in the note on the supply-ripple attempts.
     - spur at every corner in the sign-off (pending rows); `make spur_sweep` at 10 to 200 MHz, before and after (doc/spur_sweep.rst); `make mismatch` at slow (doc/mismatch.rst)
   * - G3
     - Power-down sinks the whole 10 uA of IREF, and the start preset is fed from it, so the system cannot simply switch the reference off.
     - high
     - Not yet mended. A deep power-down with IREF off while PD is high is later work.
     - none yet
   * - G5
     - The model has no varactor gate node and no VDD term in the tail, so its tuning gain at 1 MHz is 12 to 14 % high and it shows no ripple sideband.
     - medium
     - Not yet mended. The model is to gain the gate node, its bias and the supply terms with own agreement rows.
     - none yet
   * - G6
     - The phase-noise loop term is an open-loop bound with a small-signal sensitivity, 11 dB pessimistic at fast and 23 dB at tt.
     - high
     - Not yet mended. A closed-loop term and a quiet loop after READY are later work. The stretch phase-noise row stays printed as missed.
     - pnoise at every corner (stretch row, gates nothing)
   * - G9
     - The datasheet gave no CLK maximum, coil loss over temperature or PD edge for the RTL, and hid ss at 85 °C and 1.08 V, where the loop does not regulate.
     - medium
     - Stated as conditions of use.
     - the datasheet
   * - T1
     - A series regulator in the tail's source leaves no headroom at slow.
     - high
     - vco_treg acts on the tail gate and puts nothing in series with the tail. The core keeps its headroom at slow.
     - function_tt, wakeup, wakeup_rise, wakeup_pulse and core_start with vco_treg in the sign-off; treg_ac's operating point at every corner
   * - T2
     - Rejection sized from the FM sideband alone misses the AM, and feedback cannot give 25 dB at 100 MHz.
     - high
     - The rows are set from the larger of AM and FM at both tones, and the rejection comes from the replica's matched gain rather than from feedback. The regulator's own loop (replica, cascode and gate) shows 77 degrees or more of phase margin, and its servo holds the replica's drain within 20 mV of VT at slow. The rejection of 30 dB at 20 MHz and 25 dB at 100 MHz is missed at every corner, worst at slow, and stays open with three recorded attempts.
     - treg_ac at every corner (rejection rows pending; phase margin row met), with the planted fault tests/faults/treg_servo_rail.patch (the servo's diode on VDD) caught by its servo row; spur rows
   * - T3
     - IREF feeds three preset legs and the whole amplifier and detector bias at release, so a late or absent IREF upsets the start.
     - high
     - The plan adds a pin rule, one own preset leg and bias-good gating. Not built yet.
     - none yet
   * - T4
     - A quiet loop settles a bank-code change over tens of microseconds after the bypass has released.
     - high
     - The plan returns the loop to its fast mode on any code edge. Not built yet.
     - none yet
   * - T5
     - The additions cost about 85 CPU-min against the sign-off's budget.
     - medium
     - Tuning and pushing run their wake-ups as separate runs at once, at 7 ps steps in place of 5 ps, so no run is near the time limit. The model's transistor reference runs beside its fit. The README's CPU table is from a clean-clone CI run.
     - README CPU table from a clean-clone CI run
