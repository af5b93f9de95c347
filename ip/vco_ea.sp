* two-stage miller error amplifier, VEA rises with INP - INN

.subckt vco_ea VDD VSS INP INN VEA IBE PD PDB
* bias: IBE sinks 10 uA from the pmos diode; PD pulls the pmos rail to VDD
XM1 IBE IBE VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM2 IBE PDB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair: 10 uA each from its own source, degenerated to about 45 uS
* so that the 1.5 pF miller cap gives about 5 MHz of gbw
XM3 S1 IBE VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM4 S2 IBE VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XR1 S1 S2 VSS rppd w=0.5u l=42u b=0
XM5 F1 INN S1 S1 sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM6 F2 INP S2 S2 sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* folding sinks, 20 uA each
XM7 F1 VBN VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 F2 VBN VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM9 VBN IBE VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM10 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascodes; their gate diode runs at eight times their density for the sinks' headroom
XM12 D1 VBC F1 VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 N1 VBC F2 VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 VBC IBE VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM15 VBC VBC VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos mirror, so N1 and the output stage are referred to VDD
XM16 D1 D1 VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM17 N1 D1 VDD VDD sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* output stage, 50 uA. XM19 runs at half the tail density, so N1 sits just above VEA
* when running, leaving the cascodes their headroom at slow
XM19 VEA N1 S19 VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XM20 VEA VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* power-down opens the output stage and ties N1 to VEA, so the miller cap holds the
* running difference and VEA does not jump at release
XM21 S19 PD VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM18 N1 PD VEA VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* miller compensation with a nulling resistor near 1/gm of the output stage
XC1 VEA NZ cap_cmim w=31.6u l=31.6u
XR2 NZ N1 VSS rppd w=1u l=15.4u b=0

XW1 N1 VSS cparasitic c=3f
XW2 VEA VSS cparasitic c=5f
.ends vco_ea
