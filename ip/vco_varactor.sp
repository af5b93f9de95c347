* ac-coupled inversion-mode varactors

.subckt vco_varactor OUTP OUTN VTUNE VREF VSS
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
.ends vco_varactor
