Varactor gate bias after release
================================

The first tuning testbench started each point from the running operating point, so that the varactor gates began at VREF with the tank at its working common mode. The runs showed the gates' mean 50 to 120 mV below VREF 200 ns later. The common mode of the tank and the average charge of the varactors move as the swing builds up, and the 4 Mohm bias resistors need about 8 us to bring the gates back. The same runs, started with the error amplifier at its rail, also had not settled their amplitude after 200 ns.

The varactor block now ties both gates to VREF through small PMOS switches while PD is high and for about 140 ns after release. An RC delay of 200 kohm and 1 pF on PDB times the release, and a diode discharges it at once when PD rises again, so a short power-down pulse also closes the switches. Each tuning point is now a wake-up from power-down, measured after the switches open.
