# KLU stops the loop deck's settling run

**Failure.** With `.options method=trap klu` in the loop deck, the settling run of
the core-and-coil-and-proportional-bank swap (loop_settle, tt, --behav
all,-bias,-clkbuf,-div2_cml,-peakdet,-dco_core,-coil,-dco_prop) printed "The needed
element doesn't exist in the matrix, but KLU mode cannot create a new element.
Please specify an existing element for .ic", wrote its rawfile, then "doAnalyses:
out of memory", and ngspice exited 1.

**Cause.** The loop deck sets every node by .ic under uic. Nets that only a source
drives (ARSTN, the preset hold node, the probe nets and the dac_bridge outputs) have
no diagonal entry in KLU's matrix, and KLU cannot add one for their .ic.

**Fix.** Those nets are left out of the .ic line, since their sources set them
anyway. The loop deck runs with KLU. The ss_hot and ff_cold loop runs of 2026-12-22
went through the operating point, settling, latency and trip runs with it, and the
ss_hot run locked.
