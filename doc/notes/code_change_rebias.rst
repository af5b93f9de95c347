Re-biasing the varactor gates on a code change
==============================================

The tuning bench woke the macro up once for each of its 16 points, which took 16 × 260 ns a corner and about 27 minutes of CPU time at each corner in a loaded CI run, against a limit of 15 minutes for any run. A code stepped while running is not free: the tank loss changes, the loop changes the tail current, the pair's V_GS moves the tank common mode, and the ac-coupled gates keep that shift for microseconds.

vco_varactor now closes the bypass for about 45 ns (at tt) after any change of B0 to B2. Each bit has an edge detector (an rhigh and MOS-gate RC delay and an exclusive-or of the bit and its delayed copy), and the last stage of the release delay became a four-input NOR of the delay and the three detectors.

First attempt: the bench stepped the code and flipped VTUNE between 0.2 and 1.0 V at every step, so that two wake-ups covered all 16 points. At tt (`signoff sim signoff/vco.toml tuning --corner tt`, schematic) the gates' mean was up to 21.6 mV from VREF. A scratch run with the internal nodes saved showed the detectors and the bypass working, but VTUNE, driven through the bench's 10 kohm into about 1.6 pF of varactor and decoupling, was still 40 mV from its end when the bypass opened after a falling step, and the rest of its travel coupled into the gates.

Second attempt: VTUNE stays at one end for the whole run and only the code steps, once every 90 ns, which keeps the two wake-ups. In the clean-clone CI run of d6dee40 (extracted core), made before the coil's feed lines and the tail regulator, the worst gate offset was 9.60 mV at slow, 5.21 mV at tt and 7.78 mV at fast, against the project's 10 mV row, and a tuning bench costs 2 × 891 ns a corner. The same bench on the schematic gave 10.69 mV at slow, so the margin at slow is thin, and the first window at slow begins 4 ns before the bypass releases.
