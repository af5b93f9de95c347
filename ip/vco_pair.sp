* complementary cross-coupled pair

.subckt vco_pair VT OUTP OUTN VSS
* nmos pair: 550 uA each at i_d = 4, 8 fingers of 5 um keep the psp model inside its width range
XM1 OUTP OUTN VSS VSS sg13_lv_nmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XM2 OUTN OUTP VSS VSS sg13_lv_nmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u

* pmos pair in its own n-well tied to VT, so no body effect adds to the stack
XM3 OUTP OUTN VT VT sg13_lv_pmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XM4 OUTN OUTP VT VT sg13_lv_pmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
.ends vco_pair
