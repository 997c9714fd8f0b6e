# Logic bench: a sequencer time set below the top level

**Failure.** Building the cocotb bench with a longer BIAS time by a defparam on
dut.u_seq.T_BIAS stopped Verilator: "Unsupported: defparam with more than one dot".
Earlier, a bench run given a relative --work folder ran every case but recorded
none, since the cases write their results from the simulator's own folder.

**Fix.** hawtc_ctrl takes T_BIAS, T_CLASSB and T_CLASSC as parameters and passes them
to hawtc_seq, whose defaults are the same (a test compares them), so the bench's
defparam has one dot. tb/run_logic.py makes its work folder absolute.
