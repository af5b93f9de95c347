The sequencer's bench in a folder with capitals
===============================================

In a clean clone in a folder whose name holds capitals, the sequencer's bench (ctank.seq_bench) reported 13 failed checks, and in the rerun under the planted fault tests/faults/seq_ready_reset.patch its first case hung until signoff's 30-minute limit. The bench wrote the absolute path of build/rtl/vco_seq.vvp into the d_cosim .model line. ngspice lowers the case of the whole .model line, the quoted sim_args included, so Icarus was asked for a file that does not exist and printed "Unable to open input file". The co-simulator then had no ports (ngspice warns "mismatched XSPICE/co-simulator input counts: 2/0"), READY was never driven, and each case was counted as failed checks instead of being reported as an error.

The hang was reproduced with the bench of commit 036c89d in a clone at /tmp/HRuns/Clean-Clone with an empty HOME (`python -m ctank.seq_bench --dir build/Seq-Run --cases 2`). case00 ran to its end with READY low, and case01 stopped after its initial transient solution with ngspice at no CPU time. A backtrace of the idle process shows both of its threads in pthread_cond_wait: ngspice in the Icarus shim's step(), waiting for the Verilog side, and the Icarus thread in the loop that run_vvp() enters once the Verilog simulation has ended, waiting for ngspice. The Icarus side takes the shim's mutex when the Verilog simulation starts. When Icarus quits before that, the thread signals and waits without holding the mutex, so the two threads' signals are not ordered by it and a wake-up can be lost. Whether a case hangs is therefore a race, which is why no case hung in the main run and the first one did in signoff's copy of the project.

The bench now links the compiled sequencer into its run folder as vco_seq.vvp and names only that link in the d_cosim line, and the deck is refused if the name holds a path or a capital. Before the first case the file must be readable and must start as a compiled Icarus design. ngspice runs under `stdbuf -oL -eL` with its output read as it is printed, and the first line that tells of a file that could not be opened, or of co-simulator port counts that differ from the instance's, ends the run and voids the case, so the bench exits with an error. The run is stopped by what ngspice prints, not by a time limit, and a co-simulator without ports is caught at set-up, before the step at which the shim can deadlock.

With the change copied into the same clone, `signoff sim signoff/vco.toml seq --corner tt` there, with an empty HOME, gave failures = 0 and reset_unknowns = 0, amplitude settling from 38.56 to 232.6 ns and beyond_misses = 2, as in the clean-clone CI run of ab92c97. A copy at /var/tmp/HRuns-Fault/Clean-Clone with tests/faults/seq_ready_reset.patch applied and the sequencer rebuilt gave reset_unknowns = 90 and failures = 26 in 38 s, and no case hung. A case deck that names a file which does not exist was stopped at Icarus's "Unable to open input file" line in five runs out of five, and, with that line left unmatched, at the port-count warning in five out of five.

The wakeup decks name $ROOT/build/rtl/vco_seq.vvp, which signoff replaces by a link in the run folder under a lower-case name, so they are not affected.
