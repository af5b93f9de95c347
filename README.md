# copper-tank

copper-tank is a 2.4 GHz LC oscillator hard macro for the IHP SG13G2 process, for the local oscillator of a 2.4 GHz ISM transceiver. A complementary cross-coupled sg13_lv pair drives a tank made of a 2.0 nH inductor, AC-coupled inversion-mode MOS varactors and a 3-bit switched MIM bank. An amplitude loop holds the differential swing at 0.8 Vpp without trim. A rectifying peak detector and a matched replica feed a two-stage Miller error amplifier, which sets the current of a PMOS tail through a replica-biased tail regulator, vco_treg: the tail is a mirror of a quarter-size replica of its power switch and itself, whose drain is held at the tail's drain, so that the tail gate follows supply ripple with the gain that holds the tail current. The macro runs from a 1.08 to 1.32 V supply shared with digital logic, powers down on PD, and raises READY through a small standard-cell sequencer, vco_seq, once the amplitude and the varactor bias have settled after PD falls. A Verilog-A model, fitted at each corner from block runs, stands in for the transistors around the sequencer and in the characterisation's model sweeps.

Every transistor is sized from one inversion-level model, the unified current-based model of Galup-Montoro and Schneider ("Resizing Rules for the Reuse of MOS Analog Designs", section "MOSFET model"), fitted to sg13_lv at each corner by `ctank`. The amplitude set point is a resistor ratio times VREF, compared through a replica detector with the same input network, so the tank common mode, V_GS and most of the temperature drift cancel.

The core (pair, tail, varactor network and bank) is drawn in Magic on the kit's generators, and every bench simulates its extracted netlist. The varactors are coupled to the tank through about 6.8 times their largest capacitance, so that above the 9 kHz pole-zero pair of their megohm bias the tuning gain keeps at least 0.85 of its static value. Their gates are tied to VREF in power-down, for about 200 ns after release at tt, and for about 45 ns after any change of the bank code.

```
      VDD ──┬─ PD switch ─ vco_tail ◄ treg ◄ VEA ◄─ vco_ea ◄─┬─ VPK ─┐
            │                 │ VT          ▲                 └─ VRP ─┤
            │             vco_pair          └ start preset            │
   OUTP ◄───┼──────┬──────────┴──────────┬───► OUTN              vco_det ◄─ VREF
            │   vco_ind               vco_varactor ◄─ VTUNE, VREF    ▲
            │      └──── vco_bank ◄─ B[2:0]  (B[2:0] also re-bias)   │
            └─ vco_bias ◄─ IREF, PD ──► IBD, IBE, PDB, preset     OUTP, OUTN
   PD, CLK ─► vco_seq ─► READY
```

## Results

Every figure below comes from `signoff run` in the clean-clone CI run of commit 4036bc5, the circuit with the tail regulator (SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/vco.toml with only its six sideband and rejection rows of signoff/pending open), unless its row or column says otherwise. In that run the core is its extracted layout (Magic's extraction with wiring capacitance, simplified as described under Layout), the coil's feed lines are vco_feed, the detector, error amplifier, bias and tail regulator are their schematics, and the sequencer is its RTL in Icarus through d_cosim, or its routed netlist as kit standard cells in the pd bench. The model columns are the Verilog-A model fitted at each corner by the model and model_fit benches of the same run. The schematic columns come from `signoff sim signoff/vco.toml BENCH --corner C --schematic` and `signoff sim signoff/core.toml core --corner C --schematic` at commit c99f29f, the circuit before the tail regulator, with the tuning and pushing benches at 5 ps steps, except in the rows that name the CI run. Corners: slow is ss with wcs passives at −40 C and 1.08 V, tt is 27 C and 1.20 V, fast is ff with bcs passives at 85 C and 1.32 V. The supply carries 25 mVpp of 100 MHz ripple where the specification asks for it.

| Row | Limit | model slow | tt | fast | schematic slow | tt | fast | extracted slow | tt | fast | Unit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lowest frequency | at most 2.36 | 2.133 | 2.195 | 2.255 | 2.126 | 2.188 | 2.244 | 2.125 | 2.189 | 2.249 | GHz |
| lowest frequency, 30 MHz below the band (project's own) | at most 2.33 | | | | | | | 2.125 | 2.189 | 2.249 | GHz |
| highest frequency | at least 2.52 | 2.600 | 2.660 | 2.711 | 2.642 | 2.706 | 2.751 | 2.594 | 2.659 | 2.710 | GHz |
| widest gap in 2.36 to 2.52 GHz | 0 | | | | 0 | 0 | 0 | 0 | 0 | 0 | MHz |
| pushing, 1.08 to 1.32 V (stretch goal 10) | at most 25 | | | | 2.37 | 2.78 | 2.26 | 1.33 | 2.17 | 2.13 | MHz/V |
| core alone, code 0, VTUNE 1.0 V (core_fmax) | at least 2.52 | | | | 2.642 | 2.692 | 2.737 | 2.602 | 2.658 | 2.709 | GHz |
| core alone, 30 MHz above the band (project's own) | at least 2.55 | | | | | | | 2.602 | 2.658 | 2.709 | GHz |
| core alone, tail fully on against the least current that starts, code 7, VTUNE 0.2 V (project's own) | at least 2 | | | | | | | 2.48 | | | |
| smallest Vpp over bank codes and VTUNE | at least 0.68 | | | | 0.776 | 0.778 | 0.787 | 0.768 | 0.783 | 0.792 | V |
| largest Vpp over bank codes and VTUNE | at most 0.92 | | | | 0.795 | 0.795 | 0.798 | 0.783 | 0.790 | 0.798 | V |
| varactor gate mean against VREF, tuning (project's own) | at most 10 | | | | 7.25 | 4.19 | 6.68 | 4.78 | 4.50 | 9.39 | mV |
| function, differential Vpp (osc) | 0.68 to 0.92 | | | | | | | 0.787 | 0.800 | 0.804 | V |
| Vpp under mismatch, 16 samples at tt, mean ± 3 sigma | 0.68 to 0.92 | | | | | | | | 0.752 to 0.844 | | V |
| supply current while running | at most 4 | | | | | | | | 1.245 | | mA |
| power-down current, sequencer included | at most 2 | | | | | | | | | 1.82 | uA |
| error amplifier phase margin | at least 50 | | | | | | | 105.9 | 101.4 | 96.6 | deg |
| overshoot after a 10 % set-point step, code 7, VTUNE 1.0 V | at most 15 | | | | | | | 2.3 | 0.10 | 0.19 | % |
| wake-up, PD release to amplitude within 10 % | at most 250 | | | | | | | 90 | 105 | 121 | ns |
| READY after the amplitude has settled | at least 0 | | | | | | | 241 | 226 | 210 | ns |
| READY after the varactor bypass release (project's own) | at least 0 | | | | | | | 92 | 134 | 172 | ns |
| wake-up 2 us after the supply rises (project's own) | at most 250 | | | | | | | 80 | 32 | 95 | ns |
| wake-up after a 50 ns PD pulse (project's own) | at most 250 | | | | | | | 36 | 35 | 34 | ns |
| varactor gate mean after a 50 ns PD pulse (project's own) | at most 10 | | | | | | | 2.92 | 2.86 | 4.70 | mV |
| tuning gain at 1 MHz against static, worst VTUNE, schematic of vco_varactor in the CI run (project's own) | at least 0.85 | | | | 0.879 | 0.893 | 0.894 | | | | |
| FM sideband of 25 mVpp ripple at 100 MHz (project's own, open) | at most −60 | | | | | | | −44.5 | −53.9 | −49.4 | dBc |
| FM sideband of 25 mVpp ripple at 20 MHz (project's own, open) | at most −50 | | | | | | | −42.5 | −45.0 | −36.9 | dBc |
| larger spectral sideband, ripple at 100 MHz (project's own, open) | at most −50 | | | | | | | −33.5 | −43.3 | −40.6 | dBc |
| larger spectral sideband, ripple at 20 MHz (project's own, open) | at most −50 | | | | | | | −33.0 | −37.6 | −34.0 | dBc |
| supply ripple at 20 MHz referred to the tail gate, schematic of vco_treg and vco_tail in the CI run (project's own, open) | at least 30 | | | | 12.8 | 17.8 | 18.0 | | | | dB |
| the same at 100 MHz (project's own, open) | at least 25 | | | | 9.3 | 17.7 | 13.2 | | | | dB |
| the regulator's replica drain against VT, treg_ac in the CI run (project's own) | −20 to 20 | | | | 6.3 | | | | | | mV |
| the regulator's supply current, treg_ac in the CI run (project's own) | at most 0.3 | | | | | 0.273 | | | | | mA |
| phase margin of the regulator's replica loop, treg_ac in the CI run (project's own) | at least 50 | | | | 84.9 | 77.2 | 89.0 | | | | deg |
| model against transistors, frequency, worst of 7 points | at most 0.5 | 0.16 | 0.22 | 0.22 | | | | | | | % |
| model against transistors, wake-up time, worst of 3 points | at most 20 | 19.0 | 8.4 | 10.1 | | | | | | | % |
| sequencer's self-checking bench, failed checks | 0 | | 0 | | | | | | | | |
| sequencer's reset test, unknown outputs | 0 | | 0 | | | | | | | | |
| phase noise at 1 MHz, estimate with the amplitude loop (stretch) | at most −118 | | | | | | | −95.3 | −87.1 | −85.3 | dBc/Hz |

The six rows marked open miss their limits and stand in signoff/pending as out of reach after three recorded attempts, with the best figure of each (the note on the supply-ripple attempts). The treg_ac rows come from an .ac of the regulator's schematic with the tail and its switch, biased from the operating point of the macro on the extracted core. The model's rows compare it with a transistor reference of its own (ctank.model_bench), which is the macro on the extracted core, and the model's band edges are the project's own rows (model_band_low and model_band_high), which a planted fault in the feed lines' wire loads moves out of the band. The tuning gain at loop rates is an .ac of vco_varactor alone from its schematic, as the design review asks. The start-up margin is the core_start bench of signoff/core.toml, on the extracted core with its coil and feed lines: with the tail fully on it draws 0.918 mA at slow, and the least current at which a 1 mV kick still grows is 0.371 mA. In the osc bench the whole macro draws 1.171, 1.245 and 1.398 mA from VDD at slow, tt and fast. The set-point step runs at code 7 and VTUNE 1.0 V, the worst point of the step sweep in doc/step_sweep.rst, which was made on the circuit before the tail regulator.

![osc bench at tt: frequency, differential swing and supply current against time](doc/osc_tt.png)

doc/osc_tt.png is drawn by ctank.plot, as `make osc` draws it, from the osc bench's record at tt in the CI run of 4036bc5, on the extracted core. PD is released at 20 ns, the swing overshoots to about 1.22 V while the amplitude loop takes over from the start preset, and it stays within 10 % of its final 0.80 V from about 125 ns. The bench runs at 10 ps steps, so its frequency reads about 0.2 % low.

Printed figures of the same run, which no row judges:

| Figure | slow | tt | fast | Unit |
|---|---|---|---|---|
| READY after PD release (wakeup) | 331.0 | 331.0 | 331.0 | ns |
| varactor bypass release after PD (wakeup) | 239 | 197 | 159 | ns |
| varactor gate mean after the release (wakeup) | 2.81 | 2.85 | 7.31 | mV |
| largest differential swing in any 1 ns during wake-up (wakeup record) | 1.24 | 1.22 | 1.30 | Vpp |
| current into IREF in power-down (pd) | | | 9.97 | uA |
| pole and zero of the varactor bias (tune_ac, schematic of vco_varactor) | 5.2, 6.0 | 8.5, 9.5 | 14.3, 16.0 | kHz |
| Leeson estimate of the core and tank alone at 1 MHz (pnoise) | −119.7 | −117.7 | −116.8 | dBc/Hz |
| the amplitude loop's term at 1 MHz, open-loop bound (pnoise) | −95.3 | −87.1 | −85.3 | dBc/Hz |
| peak frequency deviation from 25 mVpp ripple at 100 MHz and at 20 MHz (spur) | 1186, 301 | 403, 226 | 676, 574 | kHz |
| the regulator's supply current (treg_ac) | 0.255 | 0.273 | 0.322 | mA |
| the regulator's replica drain against VT (treg_ac; the row judges slow) | 6.3 | 20.2 | 110 | mV |
| wake-up of the model bench's reference, no ripple, code 0 at VTUNE 0.2 V, code 3 at 0.6 V, code 7 at 1.0 V: transistors | 93.3, 88.2, 78.1 | 107.5, 102.9, 93.4 | 122.3, 118.2, 111.2 | ns |
| the same wake-ups, model | 107.4, 102.0, 93.0 | 99.4, 94.3, 87.1 | 113.9, 107.6, 99.9 | ns |
| amplitude settling in the sequencer's bench around the model at its default parameters, 10 cases | | 43.9 to 274.5 | | ns |

A gate offset of 5 mV after the release leaves the frequency about 1 MHz from its final value, and the offset relaxes with the bias time constant of about 19 us at tt (the pole of the tune_ac bench). At fast the replica's drain sits 110 mV above VT, because the regulator's cascode passes current to the tail gate only while the gate lies below VT. There the tail is in saturation and its g_ds/g_m is under 0.03, so the replica's V_SD matters little, and the row judges slow, where the tail runs in triode. The phase-noise stretch row is missed by 33 dB at fast: the noise of the amplitude loop at VEA, taken open-loop as an upper bound, moves the tail current and with it the frequency, as the note on the loop's phase noise explains. The [datasheet](doc/datasheet.rst) collects the figures as a reference manual.

Records made outside CI, each on an earlier circuit and not run again since:

| Record | Command | Commit | Circuit |
|---|---|---|---|
| pushing at codes 0 and 7, and every block at the crossings of the corners (doc/crossings.rst) | `make crossings` | e0fa3e1 and 1039c77 | before the coil's feed lines, the wider NMOS pair, the trimmed fixed capacitor and the tail regulator |
| amplitude under mismatch at slow and fast (doc/mismatch.rst) | `make mismatch` | e0fa3e1 | the same |
| power-down current and wake-up over process, supply and temperature (doc/characterisation.rst) | `make characterise` | 83c48a6 | the same |
| set-point step over bank code and VTUNE, and the loop's crossover (doc/step_sweep.rst) | `make step_sweep`, `make step_tone` | 6dd7143 | with the feed lines and the wider pair, before the tail regulator |

## Wake-up sequencer

vco_seq gates CLK with a latch and an AND while PD is high, synchronises PD's release in two flip-flops, counts N = 8 clock cycles and then raises READY, so READY rises on the eleventh rising CLK edge after PD falls. At 32 MHz that is 312 to 344 ns after the release, depending on the clock's phase, and 331.0 ns in the wakeup bench at every corner. N covers the latest varactor bypass release (239 ns at slow in the CI run of 4036bc5, on the extracted core), which comes later than the slowest amplitude settling (121 ns at fast). READY falls with PD at once.

| Figure | Value | Run |
|---|---|---|
| cells of the routed block | 32, 611.5 um² of cell area in a 100.8 × 102.1 um core | `make flow_report` in the CI run of 4036bc5 |
| worst setup slack, slow and fast Liberty, 5 % derate | 15.24 ns | same |
| worst hold slack, slow and fast Liberty, 5 % derate | 0.12 ns | same |
| routing DRC and antenna violations | 0 | same |
| power-down current of the routed netlist as kit cells, ff, 1.32 V, 85 C, CLK running | 0.32 uA | a one-off `ngspice` run of the routed netlist at commit 4ed7b39, whose sequencer is unchanged since |

The sequencer's own bench (ctank.seq_bench) runs vco_seq in Icarus through d_cosim beside the Verilog-A model in ngspice, over ten seeded cases whose loop speed spreads the amplitude settling from 44 to 275 ns, wider than the corners' 90 to 121 ns on the transistors. The model runs at its default parameters, the fit at tt of the circuit before the tail regulator. It releases PD at random clock phases and within 0.3 ns of a clock edge, sends PD pulses shorter than a clock cycle while READY is high and while the count runs, and stops CLK for 100 to 300 ns during the count. No check failed. Five further cases with a loop 3.3 times slower than typical, which settle in 346 to 381 ns, are run and listed but not judged: in four of them READY rose before the amplitude had settled (five misses in all), and the fifth passed only because its clock stop held READY back. N covers amplitude settling up to about 300 ns after release and no more. The bench links the compiled sequencer into its run folder under a lower-case name, because ngspice lowers the case of the d_cosim line, and a line of output that tells of a file not opened voids the case (the note on the sequencer's bench in a folder with capitals). The reset test in Icarus starts every register and the clock-gate latch of vco_seq in seeded random states (0, 1 or unknown) for eight seeds, with PD high as the power-up rule requires, and found no unknown or wrong output. The RTL resets on a rising edge of PD, from 0 or unknown, so the reset test and the wakeup bench give PD that edge, as the datasheet requires of any testbench.

## Model

model/vco.va is an event-free Verilog-A model of the macro (module vco_model, with the ports of vco and the amplitude envelope on ENV). It holds the differential tank with its capacitance against bank code, VTUNE, supply and tail current, the coil with its feed lines and their series loss, the tank loss, a negative conductance limited by the tail current, the tail's current against its gate voltage, the varactor bias bypass with the gates' kick from the tank's common mode at release, and the amplitude loop as continuous states: detector with its pole and its common mode's lift and delay at release, error amplifier with two poles and slew, tail filter and start preset, with PD. Its default parameters are the fit at tt of the circuit before the tail regulator. `python3 -m ctank.model_bench` (the model bench) fits it at each corner from block runs of the same netlists that the sign-off simulates (a sine drive of the tank at the regulated swing over code, VTUNE and supply, with the bypass open and closed, the tail and core against VEA, the core's release from power-down, the detector and error amplifier and their release), runs the fitted model, and compares it with a transistor reference on the macro. The frequency is compared at codes 0, 3 and 7 at VTUNE 0.2 and 1.0 V and code 3 at VTUNE 0.45 V, none of which the fit's block runs used, in one wake-up with code and VTUNE stepped while running. The wake-up time is compared as the worst of three wake-ups, code 0 at VTUNE 0.2 V, code 3 at 0.6 V and code 7 at 1.0 V. The transistor reference runs beside the fit in a second ngspice process. The note on the model's wake-up across the band tells what the model lacked when it was judged at one point only.

## Layout

![layout of vco_core](doc/vco_core_layout.png)

doc/vco_core_layout.png is written by `make layout_plot` (ctank/layout_plot.py, with the kit's layer colours) from build/layout/vco_core.gds, and was made at commit 4036bc5. The core measures 72,098 um² (the area figure of `signoff run signoff/core.toml` in the CI run of 4036bc5). From the bottom: the bank with its fixed tank capacitor, the pair and tail with the tail-node capacitor, and the varactor network with its coupling capacitors, megohm bias strings, bypass, release delay and code-change detectors. The tank nets run on two TopMetal2 straps mirrored about the vertical centre line, and the port buses on Metal4 to the left.

layout/vco_core.tcl places three parts, each drawn by a procedure in a file beside it (layout/part_bank.tcl, part_pair_tail.tcl and part_varactor.tcl), and routes the ports. Both pairs are interdigitated in two-finger units with a dummy at each end, inside substrate or n-well tie rings. The pair's drain wiring is symmetric under a half turn about the centre rather than mirrored, and the extraction of 4036bc5 gives OUTP 155.3 fF and OUTN 158.8 fF of wiring capacitance, a difference of about 0.2 % of the tank capacitance on each side. The kit's KLayout deck finds no DRC error, netgen matches the layout to ip/vco_core.sp, and the project's own script (ctank/kit_rules.py) counts no LU.b or wide-line spacing violation. No GDS is committed; `make layout` writes it.

The sign-off simulates Magic's extraction of the core after `python3 -m ctank.simplify`, which merges parallel transistor fingers, joins resistor segments and lumps wire couplings under 1 fF to ground. The note on the cost of the extracted core gives the reasons and the effect on frequency (−0.05 %).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | shared with digital logic, through the package |
| OUTP, OUTN | output | tank | differential output, loaded by the next stage (50 fF each in the testbenches) |
| VTUNE | input | 0.2 to 1.0 V | fine tuning; frequency rises with VTUNE |
| B2, B1, B0 | input | CMOS | bank code; each step adds one unit, so frequency falls with the code. A change while running re-biases the varactor gates for about 45 ns |
| PD | input | CMOS | power-down, active high |
| IREF | input | 10 uA sunk | reference current, present in power-down too |
| VREF | input | 0.90 V | reference voltage; sets the amplitude and the varactor bias |
| CLK | input | CMOS, at most 32 MHz | sequencer clock, gated off inside the macro in power-down |
| READY | output | CMOS | high once the amplitude and the varactor bias have settled after PD falls |

PD must be high while VDD rises, as from a register that resets to 1: the macro has no power-on reset of its own. The [datasheet](doc/datasheet.rst) gives the pins' use and timing in full.

## Blocks

| Block | Ports | Content |
|---|---|---|
| vco_pair | VT OUTP OUTN VSS | NMOS pair 130/0.3 um and PMOS pair 160/0.2 um, the PMOS in an n-well tied to VT |
| vco_varactor | OUTP OUTN VTUNE VREF VSS VDD PD PDB B0 B1 B2 | two 50 um² NMOS varactors, each coupled through 4 × 24 um cap_cmim (about 3.4 pF), biased from VREF through 4 Mohm of rhigh; a bypass (8 um PMOS switches and 2.5 kohm) ties the gates to VREF in power-down, until an RC delay reset by PD releases it, and after any code change (an edge detector on each of B0 to B2) |
| vco_bank | OUTP OUTN B0 B1 B2 VREF VDD VSS | 1, 2 and 4 units of two 200 fF MIM capacitors and an NMOS switch, off-state plates biased from VREF, code buffers |
| vco_tail | VDD VT TG PD PDB | PMOS tail 100/0.5 um behind a PMOS power switch; its gate TG is driven by vco_treg |
| vco_core | VDD VSS OUTP OUTN VTUNE VREF B0 B1 B2 TG VT PD PDB | pair, varactors, bank, tail, 1.03 pF of fixed MIM across the tank, 2 pF from the tail node VT to VSS, and VTUNE decoupling; the drawn core |
| vco_ind | OUTP OUTN | 2.0 nH with 2.56 ohm in series (Q = 12 at 2.44 GHz), a lumped model since the kit has none |
| vco_feed | OUTP OUTN COILP COILN VSS | the coil's two TopMetal2 feed lines, 100 um long and 10 um wide at a 40 um pitch: 65.2 pH a side with a coupling of 0.297 (a loop of 91.7 pH), 0.202 ohm a side at 2.44 GHz and 27 C, and 10 fF a side, from the floorplan's geometry (ctank.feed checks the values) |
| vco_det | VDD VSS OUTP OUTN VREF IBD PD PDB VPK VRP | rectifying follower pair and replica at 8/3 of its density, tap divider on VREF |
| vco_ea | VDD VSS INP INN VEA IBE PD PDB IPE | folded first stage with a weak-inversion PMOS pair, PMOS output stage, 2 pF Miller capacitor with an 8 kohm nulling resistor |
| vco_treg | VDD VSS VEA TGD TGS VT PD PDB IREF | tail regulator, with TGD and TGS both on the tail gate: a 23/2 um PMOS on VEA sets a command current, a 1 to 4 NMOS mirror sinks four times it from the gate, and a quarter-size replica of the power switch and the tail, on the gate, returns its current through a PMOS cascode that holds the replica's drain at VT; a 20 uA load keeps the replica on; in power-down every leg is open and the gate is tied to VEA's start preset |
| vco_bias | VDD VSS IREF PD PDB IBD IBE VEA IPE | reference diode and mirrors, PD inverter, start preset of VEA with its boost follower, preset current for the amplifier's N1 |
| vco | VDD VSS OUTP OUTN VTUNE B0 B1 B2 PD IREF VREF | the blocks above, 10 pF of supply decoupling, and the estimated wire loads between the blocks |
| vco_seq | PD CLK READY | SystemVerilog (rtl/vco_seq.sv): a clock gate of a latch and an AND, a two-flop synchroniser of PD's release, a count of N = 8 clocks and READY, every flop reset by PD |
| vco_model | the ports of vco, then ENV | Verilog-A model (model/vco.va) of the tank, core, tail and amplitude loop, with the amplitude envelope on ENV, fitted at each corner by ctank.model_bench |

The plan gave vco_varactor, vco_ea and vco_bias fewer ports. VDD, PD, PDB and B0 to B2 on vco_varactor time the bias bypass, VEA on vco_bias carries the start preset, and IPE carries the power-down preset of the amplifier's N1 node.

## Use

Two commands do all set-up on a fresh machine. The first runs the main job, the osc testbench at the typical corner on the extracted core, and writes doc/osc_tt.png (frequency, amplitude and supply current against time). The second runs the tests: pytest, then `signoff run` on every configuration in signoff/.

```
make osc
make test
```

Both build a Python virtual environment in build/venv from the system's `/usr/bin/python3` and install numpy, scipy, pytest, matplotlib and klayout from PyPI into it, then draw and extract the core. `make test` also compiles the model and the sequencer and takes the sequencer through the flow. They need ngspice with the kit's OSDI models, Magic and netgen, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which the CI script prints.

| Command | What it does |
|---|---|
| `make layout` | draws the core into build/layout/vco_core.gds |
| `make extract` | extracts it and writes the simplified netlist that the benches simulate |
| `make layout_plot` | writes doc/vco_core_layout.png |
| `make mismatch` | amplitude under mismatch at slow and fast, and the supply-ripple sidebands under mismatch at slow (bench/mismatch.toml), outside CI; doc/mismatch.rst, which holds the amplitude runs of e0fa3e1 only |
| `make spur_sweep` | the supply-ripple sidebands at 10, 20, 100 and 200 MHz at the three corners and at the ends of the bank and VTUNE at slow, with the regulator and on the last commit without it (bench/spur_sweep.toml), outside CI; doc/spur_sweep.rst, whose tables stay empty until it is run, and doc/datasheet_spur.png |
| `make crossings` | each block's shortest bench at the crossings of the corners, and pushing at codes 0 and 7 (bench/crossings.toml, bench/pushing_codes.toml), outside CI; doc/crossings.rst |
| `make sizing` | regenerates doc/sizing.md, the sizing table, from ctank/devices.toml |
| `make model` | compiles the Verilog-A model with OpenVAF into build/model/vco.osdi |
| `make seq_reset`, `make seq` | the sequencer's reset test in Icarus; with it, the self-checking bench around the model |
| `make flow`, `make flow_report` | the sequencer through the kit's stock OpenROAD flow (flow/), and its slack, violations and area |
| `make seq_cells_tt`, `make seq_cells_fast` | the synthesised sequencer as kit standard cells in ngspice: READY delay, clear and power-down current |
| `make characterise` | power-down current and wake-up over process, supply and temperature, and the model's wake-up, outside CI; doc/characterisation.rst |
| `make step_sweep`, `make step_tone` | the set-point step over bank code and VTUNE at the three corners, and the amplitude loop's crossover and phase margin from tones injected at VEA, outside CI; doc/step_sweep.rst |

## Files

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit per block; vco.sp is the top level |
| layout/ | Magic Tcl of the drawn core, and the configuration that extracts it |
| rtl/ | the sequencer vco_seq, its reset testbench, its synthesis script and a SPICE testbench of its netlist |
| flow/ | configuration, constraints and report script of the stock OpenROAD flow for vco_seq |
| model/ | Verilog-A model of the macro |
| bench/ | ngspice testbenches, and the configurations of the runs outside CI |
| ctank/ | sizing tool (ACM fit and sizing), waveform measurements, Leeson estimate, kit-rule counts, netlist simplification, the feed lines' inductance and loss, concurrent runs of a bench's wake-ups, the loop's gain from injected tones, the supply-ripple sidebands and their sweep's tables, the model's fit and bench, the sequencer's bench and netlist converter, characterisation and plots |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, characterisation, sizing table, design review, transient settings, mismatch and crossings records, notes on design failures, plots |
| tests/ | pytest; tests/cases holds inputs that the project writes, tests/faults the planted faults |

## CPU time

The whole of `.ci/run` in a clean clone of commit 4036bc5, in a folder named Clean-Clone, with an empty HOME and CI=true, took 17,167 CPU-s of user time (286.1 CPU-min) and 111 s of system time under /usr/bin/time, and 44.9 minutes of wall time on 8 cores, with no other simulation on the machine. That includes building the sequencer through the flow and compiling the model. pytest took 20 s. This is over the sign-off's budget of 190 CPU-min (copper-tank architecture, section "After the specification: feed lines, supply ripple, deep power-down and a quiet loop"), and a 2-core machine would need about 143 minutes of wall time for it, beyond CI's 120-minute limit. The budget is not met and stays open in signoff/pending (ci:cpu_time). The clean-clone run of 77b9492, the circuit before the tail regulator with the tuning and pushing benches at 7 ps, took 174.4 CPU-min and 27.6 minutes on a machine of the same kind. The whole-macro benches that run at the same step in both took 1.35 to 2.0 times as long in the run of 4036bc5. The cause of the rise has not been measured. A second clean-clone run, of commit e58d86d (documents only since 4036bc5), read every figure of the sign-off the same and took 19,481 CPU-s of user time (324.7 CPU-min) and 49.3 minutes, and its model bench took 14.0 minutes at slow, over the limit of 12 minutes for one run.

The table gives the wall time of each run in the run of 4036bc5, read from the times of its files. signoff runs one ngspice thread per run and as many runs at once as there are cores. The tuning, pushing and model benches start two or three ngspice runs of their own at once, so the machine carried more runs than cores and every run took longer than on an idle machine. For tuning and pushing the table gives the bench's wall time and, after it, the sum of its ngspice runs' wall times. The longest single run was the model bench at tt, 11.9 minutes, just within the limit of 12, and the longest ngspice run a tuning wake-up at fast, 9.5 minutes.

| Bench | Simulated, step | slow | tt | fast |
|---|---|---|---|---|
| osc | 300 ns, 10 ps | 227 s | 207 s | 213 s |
| osc, mismatch (16 samples at tt) | 16 × 300 ns, 10 ps | | 254 s at most, 3,306 s in all | |
| tuning, two wake-ups at once | 2 × 891 ns, 10 ps | 529 s (1,046 s) | 530 s (1,038 s) | 570 s (1,116 s) |
| pushing, three wake-ups at once | 3 × 591 ns, 10 ps | 516 s (1,442 s) | 488 s (1,435 s) | 501 s (1,451 s) |
| step, code 7, VTUNE 1.0 V | 700 ns, 10 ps | 461 s | 478 s | 473 s |
| wakeup, with vco_seq through d_cosim | 400 ns, 10 ps | 443 s | 538 s | 451 s |
| wakeup_rise | 2.32 us, 2 us of it in power-down at 2 ns steps | 282 s | 289 s | 270 s |
| wakeup_pulse | 600 ns, 10 ps | 297 s | 310 s | 331 s |
| spur, 100 MHz then 20 MHz of ripple | 1,000 ns, 10 ps | 463 s | 471 s | 525 s |
| treg_ac: operating point of the macro, then .ac of the regulator and tail | 200 ns, 10 ps | 158 s | 164 s | 160 s |
| model: block runs, fit and model runs beside the transistor reference | 895 ns and 2 × 275 ns reference, 10 ps | 665 s | 712 s | 675 s |
| model_fit: the tank's block runs and the fit alone | | 124 s | 121 s | 117 s |
| eamp (.ac), pnoise (.noise and .ac), tune_ac (.ac) | | 11 s | 12 s | 9 s |
| pd, with the routed sequencer as kit cells | 300 ns at 100 ps steps | | | 86 s |
| seq: reset test and 15 cases around the model | | | 50 s | |
| flow report (the flow itself is built before sign-off) | | | 2 s | |
| core (signoff/core.toml) | 120 ns, 5 ps | 39 s | 44 s | 41 s |
| core_start (signoff/core.toml), seven bisection steps | 7 × 80 ns, 5 ps | 139 s | | |
| faults: pd, model wire load, logic and the regulator's servo rail (signoff/vco.toml); layout (signoff/core.toml) | | | | 248 s and 7 s |

A running whole-macro transient on the extracted core costs about 0.69 to 0.76 CPU-s per simulated ns at 10 ps on this machine with every core busy (the osc bench); the wakeup bench costs more per ns, because the sequencer's clock edges shorten the steps. DRC, LVS and extraction of the core take about 15 s.
