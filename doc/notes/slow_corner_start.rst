No start-up at the slow corner
==============================

The first pair (NMOS 40/0.2 um, PMOS 80/0.2 um) did not oscillate at the slow corner (ss, wcs passives, −40 C, 1.08 V). With VEA at ground the tail was fully on, yet the stack of V_GS,n and V_SG,p passed only 0.32 mA, whose negative conductance was below the tank loss at bank code 3.

The NMOS pair moved to 80/0.3 um, whose V_T is about 45 mV lower, and the PMOS pair to 160/0.2 um. A DC operating point of the new stack at slow, with VEA at ground, passes 0.64 mA, about 1.8 times the tank loss in negative conductance. In a transient of the core alone at slow with its tail gate at ground it oscillated at bank codes 0, 3 and 7 and drew 1.5 mA on average, and the whole macro now starts and regulates at slow in the osc and wakeup benches. The extra pair capacitance was taken out of the fixed tank capacitor, which went from 1.35 to 1.19 pF.

All figures in this note come from ngspice runs of the schematic (no layout is drawn), made while the block was designed and on the circuit as it stood then: the osc and wakeup testbenches at slow, a DC operating point of the pair and tail at slow, and a transient of the core alone at slow. Those runs were not kept and were not repeated on the current circuit; the current figures are in the README's results table.
