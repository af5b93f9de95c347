* ac-coupled inversion-mode varactors

.subckt vco_varactor OUTP OUTN VTUNE VREF VSS VDD PDB
* coupling: 1.2 pF in series keeps 1.5 bank units of span through the 0.2 v swing
XC1 OUTP GP cap_cmim w=28u l=28u
XC2 OUTN GN cap_cmim w=28u l=28u

* gate bias from VREF, 4 x 1 Mohm of rhigh each side (phase noise and bias settling)
XR1 VREF GP1 VSS rhigh w=0.5u l=367u b=0
XR2 GP1 GP2 VSS rhigh w=0.5u l=367u b=0
XR3 GP2 GP3 VSS rhigh w=0.5u l=367u b=0
XR4 GP3 GP VSS rhigh w=0.5u l=367u b=0
XR5 VREF GN1 VSS rhigh w=0.5u l=367u b=0
XR6 GN1 GN2 VSS rhigh w=0.5u l=367u b=0
XR7 GN2 GN3 VSS rhigh w=0.5u l=367u b=0
XR8 GN3 GN VSS rhigh w=0.5u l=367u b=0

* varactors: 80 um2 of thin oxide, source and drain on VTUNE, body at VSS
XM1 VTUNE GP VTUNE VSS sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XM2 VTUNE GN VTUNE VSS sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u

* bias bypass: the 4 Mohm would take about 8 us to bring the gates back to VREF after the
* tank's common mode moves at release and as the swing builds, so the gates are tied to
* VREF in power-down and for about 180 ns after it. with 4 um switches (about 0.8 kohm)
* and the series 5 kohm the 1.8 pF gate node settles in about 10 ns, well before release
XM3 BP HB VREF VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM4 BN HB VREF VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* 5 kohm keeps most of the gates' swing off the switches, whose nonlinear on-resistance
* would otherwise rectify it and leave the mean gate voltage below VREF
XR10 GP BP VSS rhigh w=0.5u l=1.84u b=0
XR11 GN BN VSS rhigh w=0.5u l=1.84u b=0

* release delay: 130 kohm of rppd, for its small temperature coefficient, and 2 pF from PDB
* put the release near 180 ns at tt, after the amplitude has settled at every corner.
* a diode resets the delay at once when PDB falls
XR9 PDB HD VSS rppd w=0.5u l=250u b=0
XC3 HD VSS cap_cmim w=36.5u l=36.5u
XM5 HD HD PDB VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 HN HD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7 HN HD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 HB HN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 HB HN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vco_varactor
