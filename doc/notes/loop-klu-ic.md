# KLU stops the loop deck's settling run

**Failure.** With `.options method=trap klu` in the loop deck, the settling run of
the core-and-coil-and-proportional-bank swap (loop_settle, tt, --behav
all,-bias,-clkbuf,-div2_cml,-peakdet,-dco_core,-coil,-dco_prop) printed "The needed
element doesn't exist in the matrix, but KLU mode cannot create a new element.
Please specify an existing element for .ic", wrote its rawfile, then "doAnalyses:
out of memory", and ngspice exited 1.

**Cause.** The loop deck sets every node by .ic under uic; KLU cannot add the matrix
entries that .ic needs on nodes without them.

**Fix.** The loop deck keeps ngspice's default sparse solver: `.options method=trap`
only. Every run in the HAWTC note, Loop swaps, used it.
