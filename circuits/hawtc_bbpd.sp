* hawtc_bbpd bang-bang phase detector

* negative-edge retiming flop
.subckt hawtc_bbpd_ffn D CK Q VDD VSS
* clock phases
XI1n ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI1p ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI2n ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI2p ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* master input gate
XT1n D ckd m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1p D ckb m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM1n m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1p m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* master keeper
XM2n m3 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2p m3 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT2n m3 ckb m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2p m3 ckd m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input gate
XT3n m2 ckb s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT3p m2 ckd s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XS1n s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1p s2 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XS2n s3 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS2p s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT4n s3 ckd s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4p s3 ckb s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter, sized for 5 fF wire and a logic input
XOn Q s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XOp Q s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends hawtc_bbpd_ffn

.subckt hawtc_bbpd REF FB FBB VDD VSS PD
* input inverters
* one inverter on each input adds a delay like the comparator's late aperture,
* which brings the trip point onto REF's crossing
XD1n fbd FBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XD1p fbd FBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XD2n fbbd FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XD2p fbbd FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
* strongarm comparator
XMT t REF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
* input pair, minimum length for speed
XM1 x fbd t VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM2 y fbbd t VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
* drain link, always on
* the inputs reach the rails after the decision and cut one side's path to
* ground, and without it the latch hung half-way. small, so it takes little of
* the input difference during the aperture
XMS x VDD y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* latch, om falls when FB > FBB
XM3 om op x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM4 op om y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM5 om op VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM6 op om VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
* precharge while REF = 0
XR1 om REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR2 op REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR3 x REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR4 y REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* output buffers
* each output drives one equal inverter, so the latch's state-dependent load stays
* off the comparator. a nand latch there gave it hysteresis
XB1n omb om VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1p omb om VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XB2n opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2p opb op VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* nor sr latch, omb high sets q
XN1a n1 omb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1b qb q n1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1c qb omb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1d qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2a n2 opb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2b q qb n2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2c q opb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2d q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* retiming on REF's fall, PD = 1 when FB is early
XFF q REF PD VDD VSS hawtc_bbpd_ffn
* wire load until drawn
CWPD PD VSS 5f
.ends hawtc_bbpd
