# copper-tank

copper-tank is a 2.4 GHz LC oscillator hard macro for the IHP SG13G2 process, for the local oscillator of a 2.4 GHz ISM transceiver. A complementary cross-coupled sg13_lv pair drives a tank made of a 2.0 nH inductor, AC-coupled inversion-mode MOS varactors and a 3-bit switched MIM bank. An amplitude loop holds the differential swing at 0.8 Vpp without trim. A rectifying peak detector and a matched replica feed a two-stage Miller error amplifier, which sets the current of a PMOS tail through an RC filter. The macro runs from a 1.08 to 1.32 V supply shared with digital logic and powers down on PD.

Every transistor is sized from one inversion-level model, the unified current-based model of Galup-Montoro and Schneider ("Resizing Rules for the Reuse of MOS Analog Designs", section "MOSFET model"), fitted to sg13_lv at each corner by `ctank`. The amplitude set point is a resistor ratio times VREF, compared through a replica detector with the same input network, so the tank common mode, V_GS and most of the temperature drift cancel.

```
      VDD ──┬─ PD switch ─ vco_tail ◄─ RC ◄─ VEA ◄─ vco_ea ◄─┬─ VPK ─┐
            │                 │ VT          ▲                 └─ VRP ─┤
            │             vco_pair          └ start preset            │
   OUTP ◄───┼──────┬──────────┴──────────┬───► OUTN              vco_det ◄─ VREF
            │   vco_ind               vco_varactor ◄─ VTUNE, VREF    ▲
            │      └──── vco_bank ◄─ B[2:0]                          │
            └─ vco_bias ◄─ IREF, PD ──► IBD, IBE, PDB, preset     OUTP, OUTN
```

## Results

All figures below come from the schematic (no layout is drawn yet), from `signoff run signoff/vco.toml` in the CI run of 2026-12-25 on commit 5c38241, which ended SIGNOFF OPEN. Corners: slow is ss with wcs passives at −40 C and 1.08 V, tt is 27 C and 1.20 V, fast is ff with bcs passives at 85 C and 1.32 V. The supply carries 25 mVpp of 100 MHz ripple where the specification asks for it.

| Row | Limit | slow | tt | fast | Unit |
|---|---|---|---|---|---|
| function, differential Vpp (osc) | 0.68 to 0.92 | 0.777 | 0.794 | 0.795 | V |
| smallest Vpp over bank codes and VTUNE | at least 0.68 | 0.764 | 0.775 | 0.786 | V |
| largest Vpp over bank codes and VTUNE | at most 0.92 | 0.784 | 0.780 | 0.789 | V |
| Vpp under mismatch, 16 samples at tt, mean ± 3 sigma | 0.68 to 0.92 | | 0.753 to 0.841 | | V |
| lowest frequency | at most 2.36 | 2.119 | 2.193 | 2.269 | GHz |
| highest frequency | at least 2.52 | 2.593 | 2.671 | 2.742 | GHz |
| widest gap in 2.36 to 2.52 GHz | 0 | 0 | 0 | 0 | MHz |
| pushing, 1.08 to 1.32 V (stretch goal 10) | at most 25 | 2.88 | 1.98 | 1.09 | MHz/V |
| error amplifier phase margin | at least 50 | 88.0 | 87.1 | 84.8 | deg |
| overshoot after a 10 % set-point step | at most 15 | 9.1 | 1.1 | 0.5 | % |
| wake-up, PD release to amplitude within 10 % | at most 250 | 79 | 96 | 111 | ns |
| supply current while running | at most 4 | | 0.90 | | mA |
| supply current in power-down | at most 2 | | | 1.44 | uA |
| phase noise at 1 MHz, Leeson estimate (stretch) | at most −118 | −120.5 | −118.3 | −117.4 | dBc/Hz |
| wake-up 2 us after the supply rises (project's own) | at most 250 | 135 | 46 | 92 | ns |
| wake-up after a 50 ns PD pulse (project's own) | at most 250 | 57 | 89 | 98 | ns |
| varactor gate mean against VREF (project's own) | at most 10 | 5.4 | 4.7 | 6.4 | mV |

![osc bench at tt: frequency, differential swing and supply current against time](doc/osc_tt.png)

doc/osc_tt.png is written by `make osc` from the osc bench at tt on the schematic: PD is released at 20 ns, the swing overshoots while the amplitude loop takes over from the start preset, and it settles at 0.79 V.

The stretch phase-noise goal is missed at fast by 0.6 dB; a stretch row gates nothing. Not measured yet, and listed in signoff/pending: READY after the amplitude has settled (the sequencer is not built), the Verilog-A model's frequency and wake-up errors, the sequencer's logic and reset tests, and its flow's slack and violations. The drawn and extracted core, the crossings of process and passive corners and the planted faults are not built either.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | shared with digital logic, through the package |
| OUTP, OUTN | output | tank | differential output, loaded by the next stage (50 fF each in the testbenches) |
| VTUNE | input | 0.2 to 1.0 V | fine tuning; frequency rises with VTUNE |
| B2, B1, B0 | input | CMOS, static | bank code; each step adds one unit, so frequency falls with the code |
| PD | input | CMOS | power-down, active high |
| IREF | input | 10 uA sunk | reference current, present in power-down too |
| VREF | input | 0.90 V | reference voltage; sets the amplitude and the varactor bias |

CLK and READY belong to the wake-up sequencer, which is not built yet.

## Blocks

| Block | Ports | Content |
|---|---|---|
| vco_pair | VT OUTP OUTN VSS | NMOS pair 80/0.3 um and PMOS pair 160/0.2 um, the PMOS in an n-well tied to VT |
| vco_varactor | OUTP OUTN VTUNE VREF VSS VDD PDB | two NMOS varactors coupled through 1.2 pF, biased from VREF through 4 Mohm of rhigh, with a bypass (4 um PMOS switches and 5 kohm) that ties the gates to VREF in power-down and for about 180 ns after release at tt |
| vco_bank | OUTP OUTN B0 B1 B2 VREF VDD VSS | 1, 2 and 4 units of two 200 fF MIM capacitors and an NMOS switch, off-state plates biased from VREF, code buffers |
| vco_tail | VDD VT VEA PD PDB | PMOS tail 100/0.5 um behind a PMOS power switch, gate filter of 1.5 kohm and 1.5 pF to VDD |
| vco_core | VDD VSS OUTP OUTN VTUNE VREF B0 B1 B2 VEA PD PDB | pair, varactors, bank, tail, 1.19 pF of fixed MIM across the tank, 2 pF from the tail node VT to VSS, and VTUNE decoupling |
| vco_ind | OUTP OUTN | 2.0 nH with 2.56 ohm in series (Q = 12 at 2.44 GHz), a lumped model since the kit has none |
| vco_det | VDD VSS OUTP OUTN VREF IBD PD PDB VPK VRP | rectifying follower pair and replica at 8/3 of its density, tap divider on VREF |
| vco_ea | VDD VSS INP INN VEA IBE PD PDB IPE | folded first stage with a weak-inversion PMOS pair, PMOS output stage, 2 pF Miller capacitor with an 8 kohm nulling resistor |
| vco_bias | VDD VSS IREF PD PDB IBD IBE VEA IPE | reference diode and mirrors, PD inverter, start preset of VEA with its boost follower, preset current for the amplifier's N1 |
| vco | VDD VSS OUTP OUTN VTUNE B0 B1 B2 PD IREF VREF | the blocks above and 10 pF of supply decoupling |

The plan gave vco_varactor, vco_ea and vco_bias fewer ports. VDD and PDB on vco_varactor time the bias bypass, VEA on vco_bias carries the start preset, and IPE carries the power-down preset of the amplifier's N1 node.

## Use

Two commands do all set-up on a fresh machine. The first runs the main job, the osc testbench at the typical corner, and writes doc/osc_tt.png (frequency, amplitude and supply current against time). The second runs the tests: pytest, then `signoff run` on every configuration in signoff/.

```
make osc
make test
```

Both build a Python virtual environment in build/venv from the system's `/usr/bin/python3` and install numpy, scipy, pytest and matplotlib from PyPI into it. They need ngspice with the kit's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which the CI script prints.

`make sizing` regenerates doc/sizing.md, the sizing table, from ctank/devices.toml.

## Files

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit per block; vco.sp is the top level |
| bench/ | ngspice testbenches, one per figure group of the specification |
| ctank/ | sizing tool (ACM fit and sizing), waveform measurements, Leeson estimate, plot |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | sizing table, design review, notes on design failures, plots |
| tests/ | pytest; tests/cases holds inputs that the project writes |

## CPU time

Wall-clock time of each run in the same CI run, read from the times of its files, on 8 cores with one ngspice thread per run. `make osc`, timed alone with `/usr/bin/time` on the schematic before the tail-node capacitor and the amplifier's zero were added, used 162 CPU-s for the 520 ns osc bench against about 151 s of wall time here, so the wall time stands close to the CPU time.

| Bench | Simulated | slow | tt | fast |
|---|---|---|---|---|
| osc | 520 ns | 150 s | 151 s | 152 s |
| osc, mismatch (16 samples at tt) | 16 × 520 ns | | 151 s each on average, 161 s at most | |
| tuning | 16 × 260 ns | 1120 s | 1128 s | 1149 s |
| pushing | 3 × 1040 ns | 896 s | 917 s | 901 s |
| step | 800 ns | 258 s | 258 s | 235 s |
| wakeup | 420 ns | 118 s | 126 s | 126 s |
| wakeup_rise | 2.42 us, 2 us of it in power-down at 1 ns steps | 141 s | 149 s | 150 s |
| wakeup_pulse | 750 ns | 212 s | 238 s | 218 s |
| eamp (ac) | | 1 s | 1 s | 1 s |
| pnoise (.noise) | | 1 s | 1 s | 0 s |
| pd | 300 ns at 100 ps steps | | | 3 s |

A running whole-macro transient costs about 0.29 CPU-s per simulated ns (osc: 151 s for 520 ns; tuning: 1128 s for 4160 ns). The whole `signoff run` took 1507 s of wall time on 8 cores.
