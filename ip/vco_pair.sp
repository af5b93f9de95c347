* complementary cross-coupled pair

.subckt vco_pair VT OUTP OUTN VSS
* nmos pair: l = 0.3 um for its lower V_T, and the widest that fits one row between the tank
* straps, 26 fingers of 5 um, because the feed lines' loss leaves the slow corner short of start-up
* margin. with the tail fully on at slow the stack passes about 0.9 mA, 2.5 times the least current
* that starts the core with code 7 and VTUNE 0.2 V
XM1 OUTP OUTN VSS VSS sg13_lv_nmos w=130u l=0.3u ng=26 as=26.2p ad=24.7p ps=150.5u pd=139.9u
XM2 OUTN OUTP VSS VSS sg13_lv_nmos w=130u l=0.3u ng=26 as=26.2p ad=24.7p ps=150.5u pd=139.9u

* pmos pair in its own n-well tied to VT, so no body effect adds to the stack
XM3 OUTP OUTN VT VT sg13_lv_pmos w=160u l=0.2u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
XM4 OUTN OUTP VT VT sg13_lv_pmos w=160u l=0.2u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
.ends vco_pair
