* ac-coupled inversion-mode varactors

* edge detector on one code bit: X is high for about 50 ns after B changes either way
.subckt vco_varactor_edge B X VDD VSS
* delayed copy: 150 kohm of rhigh into 0.5 pF of gate
XR1 B D VSS rhigh w=0.5u l=55u b=0
XM1 VSS D VSS VSS sg13_lv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

XM2 BN B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 BN B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 DN D VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM5 DN D VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 DB DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7 DB DN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* exclusive or of B and its delayed copy, as two transmission gates
XM8 X B DN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 X BN DN VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 X BN DB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 X B DB VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vco_varactor_edge

.subckt vco_varactor OUTP OUTN VTUNE VREF VSS VDD PD PDB B0 B1 B2
* coupling: 4 x 0.86 pF a side, about 6.8 times the varactor's largest capacitance, so that
* above the bias pole-zero pair the tuning gain keeps 0.85 of its static value with bcs mim
XC1 OUTP GP cap_cmim w=24u l=24u
XC2 OUTP GP cap_cmim w=24u l=24u
XC3 OUTP GP cap_cmim w=24u l=24u
XC4 OUTP GP cap_cmim w=24u l=24u
XC5 OUTN GN cap_cmim w=24u l=24u
XC6 OUTN GN cap_cmim w=24u l=24u
XC7 OUTN GN cap_cmim w=24u l=24u
XC8 OUTN GN cap_cmim w=24u l=24u

* gate bias from VREF, 4 x 1 Mohm of rhigh each side (phase noise and bias settling)
XR1 VREF GP1 VSS rhigh w=0.5u l=367u b=0
XR2 GP1 GP2 VSS rhigh w=0.5u l=367u b=0
XR3 GP2 GP3 VSS rhigh w=0.5u l=367u b=0
XR4 GP3 GP VSS rhigh w=0.5u l=367u b=0
XR5 VREF GN1 VSS rhigh w=0.5u l=367u b=0
XR6 GN1 GN2 VSS rhigh w=0.5u l=367u b=0
XR7 GN2 GN3 VSS rhigh w=0.5u l=367u b=0
XR8 GN3 GN VSS rhigh w=0.5u l=367u b=0

* varactors: 50 um2 of thin oxide, source and drain on VTUNE, body at VSS
XM1 VTUNE GP VTUNE VSS sg13_lv_nmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
XM2 VTUNE GN VTUNE VSS sg13_lv_nmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* bias bypass: the 4 Mohm would take about 15 us to bring the gates back to VREF after the
* tank's common mode moves at release and as the swing builds, so the gates are tied to
* VREF in power-down and for about 180 ns after it. with 8 um switches (about 0.4 kohm)
* and the series 2.5 kohm the 4 pF gate node settles in about 12 ns, well before release
XM3 BP HB VREF VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4 BN HB VREF VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* 2.5 kohm keeps most of the gates' swing off the switches, whose nonlinear on-resistance
* would otherwise rectify it and leave the mean gate voltage below VREF
XR10 GP BP VSS rhigh w=1u l=1.84u b=0
XR11 GN BN VSS rhigh w=1u l=1.84u b=0

* release delay: 130 kohm of rppd, for its small temperature coefficient, and 2 pF from PDB
* put the release near 180 ns at tt, after the amplitude has settled at every corner.
* a switch on PD empties the delay to VSS, so a short power-down restarts it from zero
XR9 PDB HD VSS rppd w=0.5u l=250u b=0
XC9 HD VSS cap_cmim w=36.5u l=36.5u
XM5 HD PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 HN HD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7 HN HD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* a bank code change moves the tank's common mode with the tail current, which the
* ac-coupled gates would keep for microseconds, so any change of B0 to B2 also closes the
* bypass for about 50 ns. HB = nor(HN, E0, E1, E2)
X10 B0 E0 VDD VSS vco_varactor_edge
X11 B1 E1 VDD VSS vco_varactor_edge
X12 B2 E2 VDD VSS vco_varactor_edge
XM8 HB HN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 HB E0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 HB E1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 HB E2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 H1 HN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 H2 E0 H1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 H3 E1 H2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15 HB E2 H3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vco_varactor
