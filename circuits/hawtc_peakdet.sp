* hawtc_peakdet amplitude detector
.subckt hawtc_peakdet_ffn D CK Q VDD VSS
* clock phases
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XI1n ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XI1p ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XI2p ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* master input gate
XT1n D ckd m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1p D ckb m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1n m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1p m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* master keeper
XM2n m3 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2p m3 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2n m3 ckb m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2p m3 ckd m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave input gate
XT3n m2 ckb s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3p m2 ckd s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1n s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1p s2 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XS2n s3 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2p s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4n s3 ckd s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4p s3 ckb s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter, sized for 5 fF wire and a logic input
XOn Q s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOp Q s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends hawtc_peakdet_ffn
.subckt hawtc_peakdet_tg A B EN ENB VDD VSS
* multiplexer switch, passes a dc tap
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hawtc_peakdet_tg

.subckt hawtc_peakdet TP TN VDD VSS CLK AT[3] AT[2] AT[1] AT[0] IREF_PD AHI
* bias
* long units for low mismatch. mult = m gives the kit's mismatch the area of all
* the units
XMD IREF_PD IREF_PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* followers' sink
* S settles after a step down at a rate set by this current. half of it left AHI a
* REF cycle late at ss_hot
XMBS S IREF_PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica's sink
* equal to the followers', since a larger replica current moved the trip over the
* corners
XMBR R IREF_PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ac coupling
* large against the gate side, so little of the swing is lost to the gates' mos
* capacitance as it moves over the corners
XCC1 TP G1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCC2 TN G2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* gate bias
* the followers' gate capacitance moves the gate's mean after a step, and the rc
* to VB restores it within a REF cycle
XRB1 G1 VB VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRB2 G2 VB VSS sky130_fd_pr__res_high_po w=0.35 l=15
* followers, 0.5 um long for matching
XM1 VDD G1 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 VDD G2 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replica pair
* M3 sits at the target and M4 is held off to keep R's load equal to S's
XM3 VDD GR R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 VDD VSS R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold capacitors
* equal on S and R and large enough to take the comparator's kickback
XCS S VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCR R VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* target reference
* a bandgap-type current, so the taps are a ratio of like resistors times a
* voltage that holds over the supply. its slope with temperature is set a little
* negative, since the followers need less offset hot
XMTO XT IREF_PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ota, EB on the diode side. lvt pair in weak inversion, so EA at 0.5 V hot still
* leaves the tail its headroom, and large for a small offset against R1's 80 mV
XMI1 DL EB XT VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMI2 PG EA XT VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* narrow loads, so a balanced ota already drives the sources near their current
XML1 DL DL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 PG DL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sources straight onto the emitters, since nmos followers between them had no
* headroom at ss, 1.71 V and -40 C. long for matching
XMPA EA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB EB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO LD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pnp 1 and 24, large units for Vbe matching
XQA VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24 mult=24
* R1 the ptat part, R2 the ctat part. 0.7 um wide like the ladder, since a
* narrower R2 moved the ratio with the resistor corner
XR1 EB EQ VSS sky130_fd_pr__res_high_po w=0.7 l=87.3
* R2A 5 % longer, so with both pnp off EA sits above EB and the ota raises the
* current past its own offset. equal ones let a mismatch sample settle with the
* pnp off
XR2A EA VSS VSS sky130_fd_pr__res_high_po w=0.7 l=472.5
XR2B EB VSS VSS sky130_fd_pr__res_high_po w=0.7 l=450
* start-up, PG pulled down weakly while EA is low
XMSP SD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN SD EA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSK PG SD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ladder current, mirrored at a large overdrive for matching
XMLD LD LD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLS VB LD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* reference ladder
* taps set so S = R at a differential peak of 0.50 + 0.05 AT volts. 0.7 um wide,
* since at 0.35 um the heads' mismatch set the taps' spread. hung from VDD, so VB
* and the comparator's inputs keep their place under the supply
XL0 T0 VB VSS sky130_fd_pr__res_high_po w=0.7 l=67.96
XL1 T1 T0 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL2 T2 T1 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL3 T3 T2 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL4 T4 T3 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL5 T5 T4 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL6 T6 T5 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL7 T7 T6 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL8 T8 T7 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL9 T9 T8 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL10 T10 T9 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL11 T11 T10 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL12 T12 T11 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL13 T13 T12 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL14 T14 T13 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XL15 T15 T14 VSS sky130_fd_pr__res_high_po w=0.7 l=6.879
XLT VDD T15 VSS sky130_fd_pr__res_high_po w=0.7 l=104.4
* VB decoupling
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* AT multiplexer, bit 0 first
XIA0n A0B AT[0] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA0p A0B AT[0] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA1n A1B AT[1] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA1p A1B AT[1] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA2n A2B AT[2] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA2p A2B AT[2] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA3n A3B AT[3] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA3p A3B AT[3] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* replica gate filter
* takes the followers' gate kick and the multiplexer's switching
XRGR GRM GR VSS sky130_fd_pr__res_high_po w=0.35 l=30
XCGR GR VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* strongarm comparator on CLK
* a pmos pair, since S and R sit too low for an nmos pair. or rises when S > R
XIC1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XIC1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMT t ckb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair
* small enough that its kickback gives little error, since S is held only by a
* capacitor between the peaks
XMI1 xs S t VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2 xr R t VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3L os or xs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4L or os xr VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5L os or VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6L or os VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* discharge while CLK = 0
XR1 os ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 or ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 xs ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 xr ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output buffers and nand sr latch
* equal buffers keep the latch's load off the comparator. or high sets q
XB1n osb os VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1p osb os VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XB2n orb or VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2p orb or VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN1a q orb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN1b q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN1c q orb n1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN1d n1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN2a qb osb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN2b qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN2c qb osb n2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN2d n2 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* retiming on CLK's fall, AHI = 1 above the target
XFF q CLK AHI VDD VSS hawtc_peakdet_ffn
* wire load until drawn
CWAHI AHI VSS 5f
.ends hawtc_peakdet
