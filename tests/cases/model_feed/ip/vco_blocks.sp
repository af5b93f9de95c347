* blocks of a small macro, for the model bench's netlist reader
X1 VDD VSS TP TN VTUNE VREF B0 B1 B2 VEA PD PDB vco_core
X2 CP CN vco_ind
X7 TP TN CP CN VSS vco_feed
X3 VDD VSS TP TN VREF IBD PD PDB VPK VRP vco_det
XW1 VPK VSS cparasitic c=5f
