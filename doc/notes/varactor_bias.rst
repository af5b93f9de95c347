Varactor gate bias after release
================================

The first tuning testbench started each point from the running operating point, so that the varactor gates began at VREF with the tank at its working common mode. The runs showed the gates' mean 50 to 120 mV below VREF 200 ns later. The common mode of the tank and the average charge of the varactors move as the swing builds up, and the 4 Mohm bias resistors need about 8 us to bring the gates back. The same runs, started with the error amplifier at its rail, also had not settled their amplitude after 200 ns.

The varactor block now ties both gates to VREF through small PMOS switches while PD is high and for about 180 ns after release. An RC delay of 130 kohm of rppd and 2 pF on PDB times the release, and a diode discharges it at once when PD rises again, so a short power-down pulse also closes the switches. Each tuning point is now a wake-up from power-down, measured after the switches open.

With the switches tied straight to the gates the mean still ended 15 to 88 mV below VREF, most at the fast corner. The switches' on-resistance changes with the gate swing and rectifies it, and the first delay (200 kohm of rhigh and 1 pF) released the gates before the amplitude had settled at fast. 20 kohm in series with each switch keeps the swing off it, and the rppd delay, whose resistance hardly moves with temperature, releases later. In a four-point run of the tuning bench the mean then lay within 4 mV of VREF at tt, 15 mV at fast and 16 mV at slow.

That was the first attempt, and it left the project's own 10 mV row open at slow and fast. Scratch transients of the schematic at slow showed that the rest was not rectification: the gates' mean started about 200 mV above VREF after release, from the tank's common-mode step, and decayed with a time constant of about 60 ns through 20 kohm and the 1 um switch into the 1.8 pF gate node. At slow the switches open at about 228 ns, and the mean had not settled in the 240 to 260 ns window.

Second attempt: the switches are 4 um wide in two fingers (about 0.8 kohm on) and the series rhigh is 5 kohm, which brings the time constant to about 10 ns and still keeps most of the swing off the switches. In the 16-point tuning testbench (`signoff sim signoff/vco.toml tuning`, schematic, before the tail-node decoupling of the note on pushing) the worst mean then lay 5.4 mV from VREF at slow, 5.0 mV at tt and 4.9 mV at fast, against 10 mV, with no code gap and the band and amplitude rows still met.
