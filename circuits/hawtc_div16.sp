* hawtc_div16: divide-by-16 from D2 (1.6 GHz) to FB/FBB (100 MHz)
* (HAWTC architecture, Blocks and ports; design review R3).
* A TSPC toggle stage on D2, three static toggle stages (ripple), static retiming
* flops on the first static stage's clock, then TSPC retiming on D2 and D2B, so
* that the FB edge rides on a D2 or D2B edge and the latency does not carry the
* ripple delays. RSTN = 0 holds every stage in its reset state; the state is
* chosen so that the first FB rise after a release on a REF edge lands on the
* next REF edge (restart latency, measured by the divider bench).
* Devices: nfet 0.5 / pfet 1.0 um at 0.15 um unless a comment says why not.

* ---- gates -------------------------------------------------------------------
.subckt hawtc_div16_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends hawtc_div16_inv

* output driver: 5 fF of wire and the detector's input
.subckt hawtc_div16_invx A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends hawtc_div16_invx

* series devices doubled so the gate drives like the inverter
.subckt hawtc_div16_nand2 A B Y VDD VSS
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends hawtc_div16_nand2

.subckt hawtc_div16_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP1 Y A P1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP2 P1 B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends hawtc_div16_nor2

* transmission gate: on when GN = 1 (GP = 0)
.subckt hawtc_div16_tg A B GN GP VDD VSS
XN A GN B VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP A GP B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends hawtc_div16_tg

* ---- static flip-flops: positive edge, master transparent while CK = 0 ------
* R = 1 (RN = 0) clears Q to 0 asynchronously: NAND in the master, NOR in the slave.
.subckt hawtc_div16_dffr CK D Q QB RN R VDD VSS
XI1 CK CKB VDD VSS hawtc_div16_inv
XI2 CKB CKI VDD VSS hawtc_div16_inv
XT1 D A CKB CKI VDD VSS hawtc_div16_tg
XG1 A RN B VDD VSS hawtc_div16_nand2
XI3 B AF VDD VSS hawtc_div16_inv
XT2 AF A CKI CKB VDD VSS hawtc_div16_tg
XT3 B C CKI CKB VDD VSS hawtc_div16_tg
XG2 C R Q VDD VSS hawtc_div16_nor2
XI4 Q QB VDD VSS hawtc_div16_inv
XT4 QB C CKB CKI VDD VSS hawtc_div16_tg
.ends hawtc_div16_dffr

* R = 1 (RN = 0) sets Q to 1 asynchronously: NOR in the master, NAND in the slave.
.subckt hawtc_div16_dffs CK D Q QB RN R VDD VSS
XI1 CK CKB VDD VSS hawtc_div16_inv
XI2 CKB CKI VDD VSS hawtc_div16_inv
XT1 D A CKB CKI VDD VSS hawtc_div16_tg
XG1 A R B VDD VSS hawtc_div16_nor2
XI3 B AF VDD VSS hawtc_div16_inv
XT2 AF A CKI CKB VDD VSS hawtc_div16_tg
XT3 B C CKI CKB VDD VSS hawtc_div16_tg
XG2 C RN Q VDD VSS hawtc_div16_nand2
XI4 Q QB VDD VSS hawtc_div16_inv
XT4 QB C CKB CKI VDD VSS hawtc_div16_tg
.ends hawtc_div16_dffs

* ---- TSPC flip-flops (positive edge; O = not D after the edge) ---------------
* Stage 1 precharges X = not D while CK = 0, stage 2 evaluates Y on CK = 1,
* stage 3 drives O. O is dynamic while CK = 0 (312 ps at 1.6 GHz); D2 never stops.
* Series devices 1 um so each stage settles in ~40 ps at ss_hot.
.subckt hawtc_div16_tspc CK D O VDD VSS
XP1 P1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X CK P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 Y X N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN3 N2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP4 O Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 O CK N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN5 N4 Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hawtc_div16_tspc

* output TSPC flop: O rises through two stages (Y falls, then P4) but falls
* through one; FB and FBB take one rising and one falling O at each edge, so the
* evaluate path (1.5 um) and P4 (2 um) are widened until both take equal time
* with the divide-by-2's own D2 edges
* (with 1 um everywhere FBB lagged FB by 56 ps, which the detector, comparing FB
* with FBB, turned into a 28 ps phase offset)
.subckt hawtc_div16_tspco CK D O VDD VSS
XP1 P1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X CK P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 Y X N2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XN3 N2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XP4 O Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN4 O CK N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN5 N4 Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hawtc_div16_tspco

* TSPC toggle (O fed back to D) held at O = 0 while R = 1: X is pulled low and its
* pull-up path opened, so Y stays precharged and O is discharged on every CK high.
.subckt hawtc_div16_tspct CK O R VDD VSS
XPR P0 R VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1 P1 O P0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X CK P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 X O VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNR X R VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 Y X N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN3 N2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP4 O Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 O CK N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN5 N4 Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hawtc_div16_tspct

* TSPC toggle held at O = 1 while RN = 0: X is pulled high and its pull-down path
* opened, so Y is discharged and O charged on every CK high.
.subckt hawtc_div16_tspct1 CK O RN VDD VSS
XP1 P1 O VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X CK P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPR X RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN1 X O NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNR NR RN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 Y X N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN3 N2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP4 O Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 O CK N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN5 N4 Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hawtc_div16_tspct1

* ---- the divider --------------------------------------------------------------
* The release is taken twice, by a TSPC flop on D2 (A) and by an equal one on D2B
* (B): A rises on Ea, the first D2 rising edge after the release, and frees
* stage 0, whose first toggle is then on E1 = Ea + T (T = 0.625 ns, the D2 period).
* F = B when A rises: 1 when a D2B edge came first, i.e. when Ea came more than
* T/2 after the release. Two equal flops decide both, so F and Ea agree at every
* corner and for a release right on an edge.
* Count: C0 rises on E1, E3, ...; the static counter (Q3 Q2 Q1, counting down on
* each C0 rise) leaves reset at 011 and Q3 rises on the fourth C0 rise (E7);
* three C0-clocked flops carry it to QR3 on E13; TSPC flops on D2 take it on E14
* and E15; a pair on D2B half a D2 period later. F = 1 takes the E15 path, F = 0
* the E15 + T/2 path, so FB rises at release + 10 ns + (D - T/2 .. D] for every
* DCO phase against REF; D, the delays of the release flop and of the output
* (0.1 to 0.3 ns over corners), sets where that half-period window sits.
.subckt hawtc_div16 D2 D2B VDD VSS RSTN FB FBB
* release flops on RSTN through two small inverters of their own (~0.06 ns, which
* centres the window below on the REF edge): AN, BN = 1 in reset
XID1 RSTN RD1 VDD VSS hawtc_div16_inv
XID2 RD1 RD VDD VSS hawtc_div16_inv
XA D2 RD AN VDD VSS hawtc_div16_tspc
XB D2B RD BN VDD VSS hawtc_div16_tspc
XIA AN A VDD VSS hawtc_div16_inv
XIB BN B VDD VSS hawtc_div16_inv
* flag: B when A rises (B settled T/2 before, or changes T/2 after); no reset
XF A B F FN VDD VSS VDD VSS hawtc_div16_dffr
* R and RN for the static flops (~30 fF of gates): their clocks start a D2 period
* after A, so their release is not timed
XIR1 RSTN R VDD VSS hawtc_div16_invx
XIR2 R RN VDD VSS hawtc_div16_invx
* stage 0: TSPC toggle on D2 rising (1.6 GHz to 800 MHz), held at O0 = 1 until A
XS0 D2 O0 A VDD VSS hawtc_div16_tspct1
* the dynamic node O0 drives one small inverter only; C0 = not O0
XIC0 O0 C0 VDD VSS hawtc_div16_inv
* stages 1 to 3: static toggles, each clocked by the one before (ripple);
* reset Q3 Q2 Q1 = 011
XS1 C0 Q1B Q1 Q1B RN R VDD VSS hawtc_div16_dffs
XS2 Q1 Q2B Q2 Q2B RN R VDD VSS hawtc_div16_dffs
XS3 Q2 Q3B Q3 Q3B RN R VDD VSS hawtc_div16_dffr
* retiming on C0 (the edge that starts a ripple): Q3 has settled for a whole
* 800 MHz period when the next C0 edge takes it; two more C0 flops add the
* latency that puts the first FB rise on the next REF edge
XR1 C0 Q3 QR1 QR1B RN R VDD VSS hawtc_div16_dffr
XR2 C0 QR1 QR2 QR2B RN R VDD VSS hawtc_div16_dffr
XR3 C0 QR2 QR3 QR3B RN R VDD VSS hawtc_div16_dffr
* retiming on D2: QR3 changes 0.17 to 0.4 ns after a D2 rising edge and is taken
* by the next one (0.625 ns later): O1 = not QR3 on E14
XT1 D2 QR3 O1 VDD VSS hawtc_div16_tspc
XIO1 O1 O1B VDD VSS hawtc_div16_inv
* E15, both polarities: O2 = QR3, O2N = not QR3
XT2A D2 O1 O2 VDD VSS hawtc_div16_tspco
XT2B D2 O1B O2N VDD VSS hawtc_div16_tspco
* E15 + T/2 on D2B (O2 and O2N have settled ~0.2 ns before): OA = not QR3, OB = QR3
XFA D2B O2 OA VDD VSS hawtc_div16_tspco
XFB D2B O2N OB VDD VSS hawtc_div16_tspco
* path select: F = 1 takes the E15 flops, F = 0 the E15 + T/2 flops
XMA1 O2N MA F FN VDD VSS hawtc_div16_tg
XMA2 OA MA FN F VDD VSS hawtc_div16_tg
XMB1 O2 MB F FN VDD VSS hawtc_div16_tg
XMB2 OB MB FN F VDD VSS hawtc_div16_tg
XOA MA FB VDD VSS hawtc_div16_invx
XOB MB FBB VDD VSS hawtc_div16_invx
* cross-coupled pair at half the drivers' strength pulls the two edges together
XKA FB FBB VDD VSS hawtc_div16_inv
XKB FBB FB VDD VSS hawtc_div16_inv
* dummy TSPC flops on D2B so D2 and D2B carry equal clock loads (five each)
XDM1 D2B VSS ODM1 VDD VSS hawtc_div16_tspc
XDM2 D2B VSS ODM2 VDD VSS hawtc_div16_tspc
* wire loads until drawn (HAWTC interfaces, Wire loads)
CW1 FB VSS 5f
CW2 FBB VSS 5f
.ends hawtc_div16
