* rectifying peak detector and matched replica

.subckt vco_det VDD VSS OUTP OUTN VREF IBD PD PDB VPK VRP
* tap divider: 30 uA keeps the taps' source resistance near 7 kohm against four 115 fF gate networks.
* the 146 mV between the taps sets the amplitude near 0.8 Vpp differential
XR1 VREF TU VSS rppd w=1u l=36.5u b=0
XR2 TU TL VSS rppd w=1u l=18.5u b=0
XR3 TL FOOT VSS rppd w=1u l=59u b=0

* foot switch: 200 ohm, under 1% of the divider
XM1 FOOT PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* coupling: 100 fF passes 0.91 of the tank swing and loads each side with about 10 fF
XC1 OUTP GP cap_cmim w=8.2u l=8.2u
XC2 OUTN GN cap_cmim w=8.2u l=8.2u

* gate bias: 5.7 kohm, corner near 230 MHz, about 7 kohm of loss across each side
XR4 TL GP VSS rppd w=0.5u l=11u b=0
XR5 TL GN VSS rppd w=0.5u l=11u b=0

* followers: 8 fingers against the replica's 3 at the same current.
* the density ratio of 8/3 cancels the temperature drift of the rectification deficit.
XM2 VDD GP VPK VSS sg13_lv_nmos w=5.6u l=0.5u ng=8 as=1.27p ad=1.06p ps=10.6u pd=8.64u
XM3 VDD GN VPK VSS sg13_lv_nmos w=5.6u l=0.5u ng=8 as=1.27p ad=1.06p ps=10.6u pd=8.64u

* hold: 250 fF, 2 mVpp of ripple at 2 f0, pole above 50 MHz
XC3 VPK VSS cap_cmim w=12.9u l=12.9u

* replica, coupling capacitors to VSS
XC4 GRP VSS cap_cmim w=8.2u l=8.2u
XC5 GRN VSS cap_cmim w=8.2u l=8.2u

* the upper tap has the lower source resistance and its gates the smaller load.
* 4.8 kohm of padding makes VRP follow a VREF step at the same rate as VPK.
XR6 TU TR VSS rppd w=0.5u l=9u b=0
XR7 TR GRP VSS rppd w=0.5u l=11u b=0
XR8 TR GRN VSS rppd w=0.5u l=11u b=0
XM4 VDD GRP VRP VSS sg13_lv_nmos w=2.1u l=0.5u ng=3 as=0.504p ad=0.504p ps=4.24u pd=4.24u
XM5 VDD GRN VRP VSS sg13_lv_nmos w=2.1u l=0.5u ng=3 as=0.504p ad=0.504p ps=4.24u pd=4.24u
XC6 VRP VSS cap_cmim w=12.9u l=12.9u

* sinks: about 5 uA each from the 10 uA diode, long channel for matching
XM6 IBD IBD MD VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XM7 VPK IBD MS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM8 VRP IBD MS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* power-down. the long sinks leak about 0.1 uA each at ff and 85 C with the gate at VSS,
* so their sources open through a short switch. the diode has its own switch, so it cannot
* conduct backwards into the clamp, and both switches carry 10 uA to keep the mirror matched.
XM9 IBD PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 MD PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM11 MS PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* wire loads: tank taps and bias line, about 50 um each. VPK and VRP carry theirs at the top level.
XW1 OUTP VSS cparasitic c=5f
XW2 OUTN VSS cparasitic c=5f
XW3 IBD VSS cparasitic c=5f
.ends vco_det
