* pmos tail with power switch and rc-filtered gate

.subckt vco_tail VDD VT VEA PD PDB
* power switch: minimum length for the highest V_T off, 20 ohm on
XM1 VS PD VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118u pd=108u

* tail: 1.1 mA, long channel for output resistance, in triode at the slow corner
XM2 VT G VS VDD sg13_lv_pmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118u pd=108u

* gate filter, resistor drawn over the VDD n-well: 1.5 kohm and 1.5 pF plus the gate put the pole near 50 MHz,
* above the loop's 3 MHz crossover; the cap to VDD makes the gate follow supply ripple
XR1 VEA G VDD rppd w=1u l=5.8u b=0
XC1 VDD G cap_cmim w=31.6u l=31.6u
.ends vco_tail
