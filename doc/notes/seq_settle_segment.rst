Settling spread of the sequencer's bench after a short pulse
============================================================

With the model that judges wake-up at three points (the note on the model's wake-up across the band), the sequencer's bench stopped at its seventh case with "never stays within 10% of the settled value" (`signoff sim build/me/vco.toml seq --corner tt`, working tree on top of 474bee9). The case is a PD pulse during the count: PD is released at 73 ns and raised again for 8 ns at 191 ns. The bench measured the settling spread of every case from its first release to the next edge of PD, and the mended model, which now overshoots to about 1.4 Vpp as the transistors do, was still falling from its overshoot 118 ns after that release. No check of READY was involved, since READY is judged on each stretch of PD low and rose only after the last release.

Fix: the spread is measured from the last release, whose stretch always lasts a whole wake-up and 80 ns more. A test places a pulse that cuts the first stretch while the envelope still ramps. The bench then passed with settling from 43.9 to 274.5 ns over its ten cases.
