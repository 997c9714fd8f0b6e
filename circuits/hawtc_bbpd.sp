* HAWTC bang-bang phase detector (HAWTC architecture, Blocks and ports: hawtc_bbpd)
*
* StrongARM comparator clocked by REF compares FB against FBB at REF's rising
* edge; a NOR SR latch behind two equal buffers holds the decision while the
* comparator precharges; a master-slave flop on REF's falling edge retimes it to
* PD, settled from REF's falling edge until the next one (loop latency 1 REF
* cycle).
* PD = 1: FB already high at REF's rise (FB early, DCO fast).
* Trip point, power and timing by corner: HAWTC detectors bench (bbpd_sweep.sp).
* Thin-oxide 1.8 V devices only, all terminals within 0 .. VDD.

* ---- negative-edge retiming flop: master transparent while CK = 1, captures at
* ---- CK's fall, slave passes while CK = 0; Q = D
.subckt hawtc_bbpd_ffn D CK Q VDD VSS
* local clock phases: ckb = not CK, ckd = CK again (both edges from one pair)
XI1n ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI1p ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI2n ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI2p ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* master input gate: passes D while CK = 1
XT1n D ckd m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1p D ckb m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM1n m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1p m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* master keeper: closes the loop while CK = 0
XM2n m3 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2p m3 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT2n m3 ckb m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2p m3 ckd m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input gate: passes m2 (= not D) while CK = 0
XT3n m2 ckb s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT3p m2 ckd s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XS1n s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1p s2 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XS2n s3 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS2p s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT4n s3 ckd s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4p s3 ckb s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter from s1 (= not D): Q = D; sized for 5 fF wire plus a logic input
XOn Q s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XOp Q s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends hawtc_bbpd_ffn

.subckt hawtc_bbpd REF FB FBB VDD VSS PD
* ---- FB and FBB cross through one inverter each (fbd = not FBB, fbbd = not FB):
* ---- a gate delay of the same kind as the comparator's own late aperture, which
* ---- brings the trip point to REF's crossing. Without it FB tripped 20 to 34 ps
* ---- after REF; 0.84/1.68 inverters left +10 ps, two inverters -28 ps; 0.42/0.84
* ---- at 0.3 um length were kept (trip point per corner: detectors bench)
XD1n fbd FBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XD1p fbd FBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XD2n fbbd FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XD2p fbbd FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
* ---- StrongARM comparator (evaluates while REF = 1)
* tail: 4 um, minimum length
XMT t REF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
* input pair: 4 um, minimum length (fast; its mismatch offset is not yet run)
XM1 x fbd t VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM2 y fbbd t VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
* always-on link of the pair's drains (as in a sense-amplifier flip-flop): the
* inputs go on to the rails after the decision and cut one side's path to ground;
* without it the latch hung half-way (one output near 0.8 V for nanoseconds).
* Small, so it takes little of the input difference during the aperture.
XMS x VDD y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled latch: om falls when FB > FBB
XM3 om op x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM4 op om y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM5 om op VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM6 op om VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
* precharge of outputs and of the pair's drains to VDD while REF = 0 (no memory
* of the last decision)
XR1 om REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR2 op REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR3 x REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR4 y REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* ---- buffers: each comparator output drives one equal inverter whose input
* capacitance does not depend on the latch's state (a NAND latch loaded om and op
* by its state and gave the comparator 1 to 2 ps of hysteresis)
XB1n omb om VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1p omb om VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XB2n opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2p opb op VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* ---- NOR SR latch: both buffered outputs low (precharge) holds; omb high sets q
XN1a n1 omb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1b qb q n1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1c qb omb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1d qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2a n2 opb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2b q qb n2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2c q opb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2d q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- retiming on REF's falling edge
XFF q REF PD VDD VSS hawtc_bbpd_ffn
* wire load until drawn (HAWTC block interfaces, Wire loads)
CWPD PD VSS 5f
.ends hawtc_bbpd
