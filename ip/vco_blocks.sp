* blocks of the macro and the wiring between them, on the ports of vco
X1 VDD VSS OUTP OUTN VTUNE VREF B0 B1 B2 VEA PD PDB vco_core
X2 OUTP OUTN vco_ind
X3 VDD VSS OUTP OUTN VREF IBD PD PDB VPK VRP vco_det
X4 VDD VSS VPK VRP VEA IBE PD PDB IPE vco_ea
X5 VDD VSS IREF PD PDB IBD IBE VEA IPE vco_bias

* supply decoupling against the package inductance
XC1 VDD VSS cap_cmim w=82u l=82u

* wire loads: the tank from the core's straps to the off-core coil, about 100 um of
* TopMetal2 each side, and the other runs between the blocks
XW4 OUTP VSS cparasitic c=10f
XW5 OUTN VSS cparasitic c=10f
XW1 VPK VSS cparasitic c=5f
XW2 VRP VSS cparasitic c=5f
XW3 VEA VSS cparasitic c=10f
