* 3-bit switched mim bank, binary weighted by repeated units

.subckt vco_bank_unit OUTP OUTN EN VREF VSS
* 200 fF per side, 100 fF differential when the switch closes
XC1 OUTP BP cap_cmim w=11.55u l=11.55u
XC2 OUTN BN cap_cmim w=11.55u l=11.55u

* switch: 20 ohm on keeps the unit's q above 60 at 2.4 GHz
XM1 BP EN BN VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u

* pull-downs give the switch its full gate drive when on
XM2 BP EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 BN EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* off-state bias from VREF, so the switch junctions do not follow VDD.
* long and narrow: their on-resistance must stay far above the plate's 2 kohm reactance
XM4 BP EN VREF VREF sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5 BN EN VREF VREF sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends vco_bank_unit

.subckt vco_bank_inv A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vco_bank_inv

.subckt vco_bank OUTP OUTN B0 B1 B2 VREF VDD VSS
* code buffers: two inverters per bit keep the pin load to one small gate
X1 B0 B0N VDD VSS vco_bank_inv
X2 B0N EN0 VDD VSS vco_bank_inv
X3 B1 B1N VDD VSS vco_bank_inv
X4 B1N EN1 VDD VSS vco_bank_inv
X5 B2 B2N VDD VSS vco_bank_inv
X6 B2N EN2 VDD VSS vco_bank_inv

* one unit for B0, two for B1, four for B2
X10 OUTP OUTN EN0 VREF VSS vco_bank_unit
X20 OUTP OUTN EN1 VREF VSS vco_bank_unit
X21 OUTP OUTN EN1 VREF VSS vco_bank_unit
X40 OUTP OUTN EN2 VREF VSS vco_bank_unit
X41 OUTP OUTN EN2 VREF VSS vco_bank_unit
X42 OUTP OUTN EN2 VREF VSS vco_bank_unit
X43 OUTP OUTN EN2 VREF VSS vco_bank_unit
.ends vco_bank
