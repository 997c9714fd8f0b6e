* reference source through 50 ohm into two kit inverters: REF reaches the detectors
* and the logic with a real edge and a source impedance
.subckt bench_ref_driver IN OUT VDD VSS
RS IN a 50
XN1 b a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 b a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
* about 30 fF of detector clocks and wire: 30 ps edges
XN2 OUT b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XP2 OUT b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15
.ends bench_ref_driver
