Tuning and pushing runs split by wake-up
========================================

In the clean-clone CI run of commit ab92c97 the tuning bench took 14.5 minutes a corner and the pushing bench 14.7 minutes at fast. Each was one ngspice run that woke the whole macro up twice (tuning, once for each end of VTUNE) or three times (pushing, once for each VTUNE) at 5 ps steps, with a reset between the wake-ups. signoff stops a run at 30 minutes, and a shared or slower machine can take twice as long, so both benches came within reach of that limit.

The wake-ups of a bench share nothing, so they are now ngspice runs of their own that go at the same time. Both benches are command benches of `python3 -m ctank.runs`, which builds one deck for each `--run` from the bench's deck (bench/tuning.sp, or bench/pushing.sp with bench/pushing_runs.sp), runs each in a folder of its own under the run folder, and then prints the figures of `ctank.post` from the same records and windows as before. The decks keep their transient settings (trap, 5 ps, 891 ns and 591 ns) and lost only their loop over the wake-ups. Each tuning run prints its own worst varactor gate offset, and the bench prints the larger of the two as tuning.vgate_offset_mv. The wall time of a bench is now that of its longest run, and its CPU time is that of the same simulations as before. `CTANK_JOBS` (or `--jobs`) limits the number of runs at once.

The command bench does what signoff does for a deck. It includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, puts the deck's includes in place, leaves out the deck's own copies of the cells that the netlist holds (vco_core, vco_det, vco_ea and vco_bias), and writes an inner net of a flat cell as its extraction names it (x1.x2_gp for x1.x2.gp).

The runs below used the circuit and layout of commit 6dd7143 (the redrawn core and the coil's feed lines), on the extracted core. "Before" is the former deck with its loop over the wake-ups, run as one ngspice process on the header and netlist that signoff wrote for the same corner. "After" is `signoff sim build/h_runs/vco.toml BENCH --corner C`. Both gave byte-identical records (tuning_0.txt and tuning_1.txt at slow, pushing_0.txt to pushing_2.txt at slow and fast), so every figure is the same. The pushing runs were limited to two at once on the shared machine (CTANK_JOBS=2), so the third ran after the first two. The last column is the longest single run, which is about what the bench takes with every run at once, as in the sign-off. The CPU times differ by −1 to +6 % for the same work, which is within the spread between runs on this shared machine. Tuning at fast was run in the new form only.

=========================  ===========  ==========  ===========  ==========  ==================
bench, corner              before wall  before CPU  after wall   after CPU   longest single run
=========================  ===========  ==========  ===========  ==========  ==================
tuning, slow               13.5 min     801 s       7.0 min      825 s       7.0 min
pushing, slow              13.8 min     823 s       8.8 min      816 s       4.9 min
pushing, fast              13.9 min     831 s       9.4 min      882 s       5.3 min
tuning, fast                                        6.9 min      795 s       6.9 min
=========================  ===========  ==========  ===========  ==========  ==================

=================================  ============  ============  ======
figure, extracted                  slow          fast          unit
=================================  ============  ============  ======
tuning.fmin_ghz                    2.127         2.252         GHz
tuning.fmax_ghz                    2.598         2.715         GHz
tuning.gap_mhz                     0             0             MHz
tuning.vpp_min_v                   0.783         0.788         V
tuning.vpp_max_v                   0.800         0.799         V
tuning.vgate_offset_mv             6.62          7.21          mV
pushing.push_mhz_per_v             1.36          1.67          MHz/V
=================================  ============  ============  ======

Both decks later moved from 5 to 7 ps steps to keep the whole sign-off within its CPU budget, as the record of the transient settings describes.
