* HAWTC peak detector (HAWTC architecture, Blocks and ports: hawtc_peakdet)
*
* The tank nodes are AC-coupled (MIM) onto the gates of two NMOS source followers
* with a common source node S on a hold capacitor: S rests below the larger tank
* peak by the followers' gate-source voltage. A replica follower of the same size
* sits at a DC gate voltage GR, a ladder tap chosen by AT, above the followers'
* gate bias VB, and carries the followers' current. The taps are set (at tt,
* nominal devices) so that S = R when the differential peak equals the target
* 0.50 + 0.05 k V, k = AT. A StrongARM with a PMOS pair compares S with R at CLK's
* rising edge, a NAND SR latch behind two equal buffers holds the result, and a
* flop on CLK's falling edge retimes it to AHI (HAWTC design review, R9).
* AHI = 1: amplitude above the target.
* VB and the 16 taps come from one res_high_po ladder across VDD: the target is a
* fraction of VDD and moves with the supply (+-5 % at the supply's limits).
* Thin-oxide 1.8 V devices only, every terminal pair within VDD.
.subckt hawtc_peakdet_ffn D CK Q VDD VSS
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
* master keeper (weak, long) closes while CK = 0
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
.ends hawtc_peakdet_ffn
.subckt hawtc_peakdet_tg A B EN ENB VDD VSS
* transmission gate of the AT multiplexer: passes a DC tap to a gate, no current
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends hawtc_peakdet_tg

.subckt hawtc_peakdet TP TN VDD VSS CLK AT[3] AT[2] AT[1] AT[0] IREF_PD AHI
* ---- bias: IREF_PD (15 uA) into 15 units of W/L = 2/4; the long units set
* ---- 1 uA each with little mismatch (area 8 um2)
XMD IREF_PD IREF_PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=15
* followers' sink: 8 units, 8 uA. After an amplitude step down S settles with
* Cs n Vt / I (the followers' conduction falls off exponentially as S nears its
* new level): 2.5 ns at ss_hot; with 4 uA (5 ns) AHI was a REF cycle late after a
* 11 % step down. Droop between the two peaks of a tank cycle (156 ps) 3 mV
XMBS S IREF_PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=8
* replica's sink: the same 8 units. A larger replica current (4.5 times the
* followers', meant for their peak current) moved the trip by -8 % to +6 % over
* the corners at AT = 0 with a fixed ladder; equal currents kept it within 2 %
XMBR R IREF_PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=8
* ---- AC coupling: 100 fF MIM (bottom plate on the tank side) against about
* ---- 7 fF on the gate side (follower, bias resistor): a = 0.93 of the tank swing
* ---- reaches the gates. With 50 fF, a was 0.86 to 0.89 over the corners (the
* ---- gate side is MOS capacitance, the coupling MIM), 1.5 % of the target
XCC1 TP G1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCC2 TN G2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* gate bias from VB through ~15 kOhm: the follower's gate capacitance, large
* only at the peaks, moves the gate's mean after an amplitude step, and VB
* restores it with RB (Cc + Cg), 1.7 ns here (2 ns at ss_hot; 100 kOhm with 50 fF
* or 30 kOhm with 100 fF left AHI a REF cycle late after a step down)
XRB1 G1 VB VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRB2 G2 VB VSS sky130_fd_pr__res_high_po w=0.35 l=15
* ---- followers: W/L = 4/0.5 (2 um2) for matching
XM1 VDD G1 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
XM2 VDD G2 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
* replica pair: M3 at the target, M4 off (gate at VSS) keeps node R's load equal
XM3 VDD GR R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
XM4 VDD VSS R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
* hold capacitors, equal on S and R, 400 fF: they take the comparator's kickback;
* with 100 fF the comparator decided AHI = 1 at S - R = -5 mV (AT = 0, tt)
XCS S VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCR R VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* ---- ladder across VDD (res_high_po, 0.35 um wide, 258 kOhm, 7 uA): a unit of
* ---- 2 um (3 kOhm, 20.6 mV at 1.8 V) between adjacent taps; VB (1.05 V) sits
* ---- 51.1 units above VSS, tap 0 8.3 units above VB, tap 15 15 units above
* ---- tap 0, VDD 13.0 units above tap 15 (lengths from the model's head and body
* ---- resistance); the step and ends were set from the trip run at tt
XLB VB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150.60
XL0 T0 VB VSS sky130_fd_pr__res_high_po w=0.35 l=23.72
XL1 T1 T0 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL2 T2 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL3 T3 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL4 T4 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL5 T5 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL6 T6 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL7 T7 T6 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL8 T8 T7 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL9 T9 T8 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL10 T10 T9 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL11 T11 T10 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL12 T12 T11 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL13 T13 T12 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL14 T14 T13 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XL15 T15 T14 VSS sky130_fd_pr__res_high_po w=0.35 l=2
XLT VDD T15 VSS sky130_fd_pr__res_high_po w=0.35 l=37.55
* VB decoupling: the two gates' currents through the bias resistors cancel here
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- AT multiplexer: a tree of transmission gates, bit 0 first
XIA0n A0B AT[0] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIA0p A0B AT[0] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIA1n A1B AT[1] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIA1p A1B AT[1] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIA2n A2B AT[2] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIA2p A2B AT[2] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIA3n A3B AT[3] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIA3p A3B AT[3] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XU0_0a T0 M0_0 A0B AT[0] VDD VSS hawtc_peakdet_tg
XU0_0b T1 M0_0 AT[0] A0B VDD VSS hawtc_peakdet_tg
XU0_1a T2 M0_1 A0B AT[0] VDD VSS hawtc_peakdet_tg
XU0_1b T3 M0_1 AT[0] A0B VDD VSS hawtc_peakdet_tg
XU0_2a T4 M0_2 A0B AT[0] VDD VSS hawtc_peakdet_tg
XU0_2b T5 M0_2 AT[0] A0B VDD VSS hawtc_peakdet_tg
XU0_3a T6 M0_3 A0B AT[0] VDD VSS hawtc_peakdet_tg
XU0_3b T7 M0_3 AT[0] A0B VDD VSS hawtc_peakdet_tg
XU0_4a T8 M0_4 A0B AT[0] VDD VSS hawtc_peakdet_tg
XU0_4b T9 M0_4 AT[0] A0B VDD VSS hawtc_peakdet_tg
XU0_5a T10 M0_5 A0B AT[0] VDD VSS hawtc_peakdet_tg
XU0_5b T11 M0_5 AT[0] A0B VDD VSS hawtc_peakdet_tg
XU0_6a T12 M0_6 A0B AT[0] VDD VSS hawtc_peakdet_tg
XU0_6b T13 M0_6 AT[0] A0B VDD VSS hawtc_peakdet_tg
XU0_7a T14 M0_7 A0B AT[0] VDD VSS hawtc_peakdet_tg
XU0_7b T15 M0_7 AT[0] A0B VDD VSS hawtc_peakdet_tg
XU1_0a M0_0 M1_0 A1B AT[1] VDD VSS hawtc_peakdet_tg
XU1_0b M0_1 M1_0 AT[1] A1B VDD VSS hawtc_peakdet_tg
XU1_1a M0_2 M1_1 A1B AT[1] VDD VSS hawtc_peakdet_tg
XU1_1b M0_3 M1_1 AT[1] A1B VDD VSS hawtc_peakdet_tg
XU1_2a M0_4 M1_2 A1B AT[1] VDD VSS hawtc_peakdet_tg
XU1_2b M0_5 M1_2 AT[1] A1B VDD VSS hawtc_peakdet_tg
XU1_3a M0_6 M1_3 A1B AT[1] VDD VSS hawtc_peakdet_tg
XU1_3b M0_7 M1_3 AT[1] A1B VDD VSS hawtc_peakdet_tg
XU2_0a M1_0 M2_0 A2B AT[2] VDD VSS hawtc_peakdet_tg
XU2_0b M1_1 M2_0 AT[2] A2B VDD VSS hawtc_peakdet_tg
XU2_1a M1_2 M2_1 A2B AT[2] VDD VSS hawtc_peakdet_tg
XU2_1b M1_3 M2_1 AT[2] A2B VDD VSS hawtc_peakdet_tg
XU3_0a M2_0 GRM A3B AT[3] VDD VSS hawtc_peakdet_tg
XU3_0b M2_1 GRM AT[3] A3B VDD VSS hawtc_peakdet_tg
* ~30 kOhm / 25 fF filter from the multiplexer to the replica's gate (takes the
* follower's gate kick and the multiplexer's switching; settles in ~2.5 ns)
XRGR GRM GR VSS sky130_fd_pr__res_high_po w=0.35 l=30
XCGR GR VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* ---- StrongARM on CLK with a PMOS pair: S and R sit at 0.4 to 0.8 V (the
* ---- followers' gate-source voltage with body effect), too low for an NMOS pair
* ---- (an NMOS pair there gave wrong decisions at AT = 0); or rises when S > R
XIC1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIC1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMT t ckb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
* input pair W/L = 8/0.5 (4 um2); a 16/1 pair with a 0.5 um latch gave 5 mV of
* kickback-driven error at nominal devices (S is held by a capacitor between
* the peaks, R by the conducting replica)
XMI1 xs S t VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMI2 xr R t VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5
XM3L os or xs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM4L or os xr VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM5L os or VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM6L or os VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
* discharge of outputs and of the pair's drains while CLK = 0
XR1 os ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR2 or ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR3 xs ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR4 xr ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- equal buffers, then a NAND SR latch (the latch's state-dependent input load
* ---- stays off the comparator, as in hawtc_bbpd); or high (S > R) sets q
XB1n osb os VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1p osb os VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XB2n orb or VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2p orb or VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN1a q orb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN1b q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN1c q orb n1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1d n1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2a qb osb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN2b qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN2c qb osb n2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2d n2 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* ---- retiming on CLK's falling edge
XFF q CLK AHI VDD VSS hawtc_peakdet_ffn
* wire load until drawn (HAWTC block interfaces, Wire loads)
CWAHI AHI VSS 5f
.ends hawtc_peakdet
