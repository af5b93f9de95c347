# copper-tank

copper-tank is a 2.4 GHz LC oscillator hard macro for the IHP SG13G2 process, for the local oscillator of a 2.4 GHz ISM transceiver. A complementary cross-coupled sg13_lv pair drives a tank made of a 2.0 nH inductor, AC-coupled inversion-mode MOS varactors and a 3-bit switched MIM bank. An amplitude loop holds the differential swing at 0.8 Vpp without trim. A rectifying peak detector and a matched replica feed a two-stage Miller error amplifier, which sets the current of a PMOS tail through an RC filter. The macro runs from a 1.08 to 1.32 V supply shared with digital logic and powers down on PD.

Every transistor is sized from one inversion-level model, the unified current-based model of Galup-Montoro and Schneider ("Resizing Rules for the Reuse of MOS Analog Designs", section "MOSFET model"), fitted to sg13_lv at each corner by `ctank`. The amplitude set point is a resistor ratio times VREF, compared through a replica detector with the same input network, so the tank common mode, V_GS and most of the temperature drift cancel.

The core (pair, tail, varactor network and bank) is drawn in Magic on the kit's generators, and every bench simulates its extracted netlist. The varactors are coupled to the tank through about 6.8 times their largest capacitance, so that above the 9 kHz pole-zero pair of their megohm bias the tuning gain keeps at least 0.85 of its static value. Their gates are tied to VREF in power-down, for about 190 ns after release, and for about 45 ns after any change of the bank code.

```
      VDD ──┬─ PD switch ─ vco_tail ◄─ RC ◄─ VEA ◄─ vco_ea ◄─┬─ VPK ─┐
            │                 │ VT          ▲                 └─ VRP ─┤
            │             vco_pair          └ start preset            │
   OUTP ◄───┼──────┬──────────┴──────────┬───► OUTN              vco_det ◄─ VREF
            │   vco_ind               vco_varactor ◄─ VTUNE, VREF    ▲
            │      └──── vco_bank ◄─ B[2:0]  (B[2:0] also re-bias)   │
            └─ vco_bias ◄─ IREF, PD ──► IBD, IBE, PDB, preset     OUTP, OUTN
```

## Results

@@RESULTS@@

## Layout

![layout of vco_core](doc/vco_core_layout.png)

doc/vco_core_layout.png is written by `make layout_plot` (ctank/layout_plot.py, with the kit's layer colours) from build/layout/vco_core.gds. The core measures @@AREA@@ um² (the area figure of `signoff run signoff/core.toml`). From the bottom: the bank with its fixed tank capacitor, the pair and tail with the tail-node and tail-gate capacitors, and the varactor network with its coupling capacitors, megohm bias strings, bypass, release delay and code-change detectors. The tank nets run on two TopMetal2 straps mirrored about the vertical centre line, and the port buses on Metal4 to the left.

layout/vco_core.tcl places three parts, each drawn by a procedure in a file beside it (layout/part_bank.tcl, part_pair_tail.tcl and part_varactor.tcl), and routes the ports. Both pairs are interdigitated in two-finger units with a dummy at each end, inside substrate or n-well tie rings. The pair's drain wiring is symmetric under a half turn about the centre rather than mirrored, and the extraction gives OUTP 141.2 fF and OUTN 145.1 fF of wiring capacitance, a difference of about 0.2 % of the tank capacitance on each side. The kit's KLayout deck finds no DRC error, netgen matches the layout to ip/vco_core.sp, and the project's own script (ctank/kit_rules.py) counts no LU.b or wide-line spacing violation. No GDS is committed; `make layout` writes it.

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

CLK and READY belong to the wake-up sequencer, which is not built yet.

## Blocks

| Block | Ports | Content |
|---|---|---|
| vco_pair | VT OUTP OUTN VSS | NMOS pair 80/0.3 um and PMOS pair 160/0.2 um, the PMOS in an n-well tied to VT |
| vco_varactor | OUTP OUTN VTUNE VREF VSS VDD PD PDB B0 B1 B2 | two 50 um² NMOS varactors, each coupled through 4 × 24 um cap_cmim (about 3.4 pF), biased from VREF through 4 Mohm of rhigh; a bypass (8 um PMOS switches and 2.5 kohm) ties the gates to VREF in power-down, until an RC delay reset by PD releases it, and after any code change (an edge detector on each of B0 to B2) |
| vco_bank | OUTP OUTN B0 B1 B2 VREF VDD VSS | 1, 2 and 4 units of two 200 fF MIM capacitors and an NMOS switch, off-state plates biased from VREF, code buffers |
| vco_tail | VDD VT VEA PD PDB | PMOS tail 100/0.5 um behind a PMOS power switch, gate filter of 1.5 kohm and 1.5 pF to VDD |
| vco_core | VDD VSS OUTP OUTN VTUNE VREF B0 B1 B2 VEA PD PDB | pair, varactors, bank, tail, 1.19 pF of fixed MIM across the tank, 2 pF from the tail node VT to VSS, and VTUNE decoupling; the drawn core |
| vco_ind | OUTP OUTN | 2.0 nH with 2.56 ohm in series (Q = 12 at 2.44 GHz), a lumped model since the kit has none |
| vco_det | VDD VSS OUTP OUTN VREF IBD PD PDB VPK VRP | rectifying follower pair and replica at 8/3 of its density, tap divider on VREF |
| vco_ea | VDD VSS INP INN VEA IBE PD PDB IPE | folded first stage with a weak-inversion PMOS pair, PMOS output stage, 2 pF Miller capacitor with an 8 kohm nulling resistor |
| vco_bias | VDD VSS IREF PD PDB IBD IBE VEA IPE | reference diode and mirrors, PD inverter, start preset of VEA with its boost follower, preset current for the amplifier's N1 |
| vco | VDD VSS OUTP OUTN VTUNE B0 B1 B2 PD IREF VREF | the blocks above, 10 pF of supply decoupling, and the estimated wire loads between the blocks and to the off-core coil |

The plan gave vco_varactor, vco_ea and vco_bias fewer ports. VDD, PD, PDB and B0 to B2 on vco_varactor time the bias bypass, VEA on vco_bias carries the start preset, and IPE carries the power-down preset of the amplifier's N1 node.

## Use

Two commands do all set-up on a fresh machine. The first runs the main job, the osc testbench at the typical corner on the extracted core, and writes doc/osc_tt.png (frequency, amplitude and supply current against time). The second runs the tests: pytest, then `signoff run` on every configuration in signoff/.

```
make osc
make test
```

Both build a Python virtual environment in build/venv from the system's `/usr/bin/python3` and install numpy, scipy, pytest, matplotlib and klayout from PyPI into it, then draw and extract the core. They need ngspice with the kit's OSDI models, Magic and netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which the CI script prints.

| Command | What it does |
|---|---|
| `make layout` | draws the core into build/layout/vco_core.gds |
| `make extract` | extracts it and writes the simplified netlist that the benches simulate |
| `make layout_plot` | writes doc/vco_core_layout.png |
| `make mismatch` | amplitude under mismatch at slow and fast (bench/mismatch.toml), outside CI; doc/mismatch.rst |
| `make crossings` | each block's shortest bench at the crossings of the corners, and pushing at codes 0 and 7 (bench/crossings.toml, bench/pushing_codes.toml), outside CI; doc/crossings.rst |
| `make sizing` | regenerates doc/sizing.md, the sizing table, from ctank/devices.toml |

## Files

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit per block; vco.sp is the top level |
| layout/ | Magic Tcl of the drawn core, and the configuration that extracts it |
| bench/ | ngspice testbenches, and the configurations of the runs outside CI |
| ctank/ | sizing tool (ACM fit and sizing), waveform measurements, Leeson estimate, kit-rule counts, netlist simplification, plots |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | sizing table, design review, transient settings, mismatch and crossings records, notes on design failures, plots |
| tests/ | pytest; tests/cases holds inputs that the project writes, tests/faults the planted faults |

## CPU time

@@CPU@@
