* REF source through 50 ohm and two kit inverters, for a real edge
.subckt bench_ref_driver IN OUT VDD VSS
RS IN a 50
XN1 b a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 b a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
* sized for the detector clocks and wire
XN2 OUT b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XP2 OUT b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15
.ends bench_ref_driver
