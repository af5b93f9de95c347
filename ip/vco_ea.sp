* two-stage miller error amplifier, VEA rises with INP - INN

.subckt vco_ea VDD VSS INP INN VEA IBE PD PDB IPE
* bias: IBE sinks 10 uA from the pmos diode; PD pulls the pmos rail to VDD
XM1 IBE IBE VDD VDD sg13_lv_pmos w=6.06u l=0.5u ng=2 as=2.06p ad=1.151p ps=13.48u pd=6.82u
XM2 IBE PDB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair: 5 uA each in weak inversion (i_d = 2), for 115 uS against the offset of the
* sinks and the mirror, and the sources' headroom at the slow ripple trough
XM3 S IBE VDD VDD sg13_lv_pmos w=6.06u l=0.5u ng=2 as=2.06p ad=1.151p ps=13.48u pd=6.82u
XM5 F1 INN S S sg13_lv_pmos w=49.16u l=1u ng=10 as=10.82p ad=9.34p ps=63.39u pd=52.96u
XM6 F2 INP S S sg13_lv_pmos w=49.16u l=1u ng=10 as=10.82p ad=9.34p ps=63.39u pd=52.96u

* folding sinks, 15 uA each; 4 um long, as their mismatch reaches the input through the pair's gm
XM7 F1 VBN VSS VSS sg13_lv_nmos w=14.74u l=4u ng=3 as=3.538p ad=3.538p ps=21.09u pd=21.09u
XM8 F2 VBN VSS VSS sg13_lv_nmos w=14.74u l=4u ng=3 as=3.538p ad=3.538p ps=21.09u pd=21.09u
XM9 VBN IBE VDD VDD sg13_lv_pmos w=6.06u l=0.5u ng=2 as=2.06p ad=1.151p ps=13.48u pd=6.82u
XM10 VBN VBN VSS VSS sg13_lv_nmos w=9.82u l=4u ng=2 as=3.339p ad=1.866p ps=21u pd=10.58u
XM11 VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascodes, 10 uA; their gate diode runs at eight times their density for the sinks' headroom
XM12 D1 VBC F1 VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 N1 VBC F2 VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 VBC IBE VDD VDD sg13_lv_pmos w=6.06u l=0.5u ng=2 as=2.06p ad=1.151p ps=13.48u pd=6.82u
XM15 VBC VBC VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos mirror, so N1 and the output stage are referred to VDD
XM16 D1 D1 VDD VDD sg13_lv_pmos w=12.15u l=2u ng=3 as=2.916p ad=2.916p ps=17.64u pd=17.64u
XM17 N1 D1 VDD VDD sg13_lv_pmos w=12.15u l=2u ng=3 as=2.916p ad=2.916p ps=17.64u pd=17.64u

* output stage, 50 uA. XM19 runs at half the tail density, so N1 sits just above VEA
* when running, leaving the cascodes their headroom at slow. XM20 is 1 um long against
* its 4 um diode, sized for the same V_GS
XM19 VEA N1 S19 VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XM20 VEA VBN VSS VSS sg13_lv_nmos w=15.77u l=1u ng=4 as=4.179p ad=2.996p ps=25.78u pd=17.29u

* power-down opens the output stage and holds N1 near its running level: a diode at the
* density of XM19, fed 0.125 uA from vco_bias through IPE. the miller cap holds the
* running difference from VEA, so VEA does not jump at release
XM21 S19 PD VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM18 N1 PD IPE VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM22 IPE IPE VDD VDD sg13_lv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* miller compensation, 2 pF for about 9 MHz of gbw. the detector passes only about half a
* volt of VPK per volt of VEA, so the loop crosses near 4 MHz at tt; at slow the tail sits near
* threshold, its gm/ID nearly doubles the loop gain and the crossover. the 8 kohm nulling
* resistor puts a zero near 11 MHz whose phase lead holds the set-point step's overshoot there
XC1 VEA NZ cap_cmim w=36.5u l=36.5u
XR2 NZ N1 VSS rppd w=1u l=30.8u b=0

XW1 N1 VSS cparasitic c=3f
XW2 VEA VSS cparasitic c=5f
.ends vco_ea
