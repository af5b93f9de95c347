* bias currents, power-down inverter and tail start preset

.subckt vco_bias VDD VSS IREF PD PDB IBD IBE VEA IPE
* pd inverter
XM1 PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference diode; IREF flows in power-down too, so it stays on
XM3 IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 10 uA sourced into the detector through a pmos mirror
XM4 N4 IREF VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5 P5 PDB N4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 P5 P5 VDD VDD sg13_lv_pmos w=12u l=2u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
XM7 P5 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 IBD P5 VDD VDD sg13_lv_pmos w=12u l=2u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u

* 10 uA sunk from the error amplifier
XM9 N9 IREF VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 IBE PDB N9 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start preset, on only in power-down. a small diode copy of the tail at twice its density
* holds VEA, and so the tail gate, a little beyond the working V_SG, since the tail runs in
* triode at the slow corner where the copy does not. 1/20 of IREF (0.5 uA) so that the gate
* and its filter settle within 2 us of a supply rise at slow, where the boost stops short
XM11 VEA VEA VDD VDD sg13_lv_pmos w=0.6u l=12u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM12 N12 IREF VSS VSS sg13_lv_nmos w=1.2u l=12u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM13 VEA PD N12 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost: a pmos follower pulls VEA down hard while it sits above the preset, as after a
* supply rise in power-down, and cuts itself off as VEA reaches it. its gate comes
* from a second copy of the preset diode, at 0.125 uA and the same density, over a copy
* of the follower, both followers wide and in weak inversion so that the copy stack
* still fits in 1.08 V at the slow corner
XM14 X14 X14 VDD VDD sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM15 Y15 Y15 X14 X14 sg13_lv_pmos w=9.78u l=0.5u ng=2 as=3.325p ad=1.858p ps=20.92u pd=10.54u
XM16 N16 IREF VSS VSS sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM17 Y15 PD N16 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM18 Z18 Y15 VEA VEA sg13_lv_pmos w=9.78u l=0.5u ng=2 as=3.325p ad=1.858p ps=20.92u pd=10.54u
XM19 Z18 PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 0.125 uA for the error amplifier's N1 preset, on only in power-down
XM20 N20 IREF VSS VSS sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM21 IPE PD N20 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vco_bias
