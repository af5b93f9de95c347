Measurement windows after shortening the runs
=============================================

Two faults came with the shorter runs. First, the set-point step moved from 400 to 280 ns after PD release, so that its window before the step (230 to 280 ns) held the varactor bypass release, which at slow comes about 240 ns after PD on the extracted core. The release lowers the tank loss and the amplitude rises while the loop trims it, so the step bench read the initial amplitude while it still moved: 15.04 % overshoot at slow in the first clean-clone CI run of the drawn core (5 ps, 560 ns run) and 14.57 % in `signoff sim signoff/vco.toml step --corner slow` at 10 ps and 620 ns, against 15 %. The step now comes at 360 ns, about 100 ns after the release at slow, and the run lasts 700 ns. The same single bench at slow then gave 11.9 % with the amplitude before the step at 0.773 V, and the clean-clone CI run of d6dee40 the same figure, made before the coil's feed lines and the tail regulator.

Second, the tuning and pushing decks first ended exactly at the end of their last window. The post-processing refused that window as lying outside the record, so the runs printed no figure (the tuning bench at tt while it was designed, the pushing bench in the crossings run). Each deck now runs 1 ns past its last window.
