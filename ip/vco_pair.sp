* complementary cross-coupled pair

.subckt vco_pair VT OUTP OUTN VSS
* nmos pair: l = 0.3 um for its lower V_T. at the slow corner the static stack passes about
* 0.65 mA at 1.08 V with the tail in triode, 1.8 times the tank loss in negative conductance.
* fingers of 5 um keep the psp model inside its width range
XM1 OUTP OUTN VSS VSS sg13_lv_nmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XM2 OUTN OUTP VSS VSS sg13_lv_nmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u

* pmos pair in its own n-well tied to VT, so no body effect adds to the stack
XM3 OUTP OUTN VT VT sg13_lv_pmos w=160u l=0.2u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
XM4 OUTN OUTP VT VT sg13_lv_pmos w=160u l=0.2u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
.ends vco_pair
