Tuning gain at loop rates
=========================

The varactor gates are biased from VREF through 4 Mohm, so a change of VTUNE reaches the varactor in full only below the pole-zero pair of that bias node. Above it, the gate follows VTUNE through the varactor's own capacitance and the tuning gain falls to Cc/(Cc + Cvar) of its static value. With 1.2 pF of coupling and 80 um2 of varactor, the tune_ac bench (`signoff sim signoff/vco.toml tune_ac --corner tt`, the schematic of vco_varactor alone, tank nodes held at 0.6 V) gave 0.605, 0.781 and 0.952 of the 1 Hz gain at 1 MHz for VTUNE 0.2, 0.6 and 1.0 V, with the pole near 16 kHz and the zero near 27 kHz. A PLL around the macro would see that pair and a slow settling tail.

The coupling is now four 24 um cap_cmim a side (about 3.4 pF) and the varactor 50 um2 (W = 50 um, L = 1 um), so the coupling is about 6.8 times the varactor's largest capacitance and still 6 times it with bcs passives. The bypass switches were doubled to 8 um and the series rhigh halved to 2.5 kohm, since the gate node grew from about 2 to 4 pF. The same bench then gave 0.893 (tt), 0.879 (slow) and 0.894 (fast) at the worst VTUNE (schematic, the clean-clone CI runs of d6dee40 and of 4036bc5 alike), against the project's own row of 0.85, and the pair moved to about 8 and 9 kHz at tt. The smaller varactor behind the larger coupling keeps nearly the same span: the tuning bench still covers the band with no gap at every corner on the extracted core in that run.

The gate bias itself still relaxes with the larger node over about 15 us. Only the ratio above the pair is improved; the datasheet states both frequencies.
