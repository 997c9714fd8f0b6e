* hawtc_div16 divide-by-16 to the feedback clock

* gates
.subckt hawtc_div16_inv A Y VDD VSS
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hawtc_div16_inv

* output driver
.subckt hawtc_div16_invx A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hawtc_div16_invx

* series devices doubled so the gate drives like the inverter
.subckt hawtc_div16_nand2 A B Y VDD VSS
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hawtc_div16_nand2

.subckt hawtc_div16_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 Y A P1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 P1 B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hawtc_div16_nor2

* transmission gate, on with GN = 1
.subckt hawtc_div16_tg A B GN GP VDD VSS
XN A GN B VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP A GP B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hawtc_div16_tg

* static flops, clear on R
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

* static flop, set on R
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

* tspc flop, O = not D
* O is dynamic while CK = 0, which is safe since D2 never stops
.subckt hawtc_div16_tspc CK D O VDD VSS
XP1 P1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 X CK P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 Y X N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 N2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 O Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 O CK N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 N4 Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hawtc_div16_tspc

* output tspc flop
* O rises through two stages and falls through one. the evaluate path and P4 are
* widened until both take equal time, since FB and FBB take opposite O edges and
* the detector compares FB with FBB
.subckt hawtc_div16_tspco CK D O VDD VSS
XP1 P1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 X CK P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 Y X N2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3 N2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP4 O Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 O CK N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 N4 Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hawtc_div16_tspco

* tspc toggle, O = 0 while R = 1
.subckt hawtc_div16_tspct CK O R VDD VSS
XPR P0 R VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 P1 O P0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 X CK P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 X O VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR X R VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 Y X N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 N2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 O Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 O CK N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 N4 Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hawtc_div16_tspct

* tspc toggle, O = 1 while RN = 0
.subckt hawtc_div16_tspct1 CK O RN VDD VSS
XP1 P1 O VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 X CK P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR X RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1 X O NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR NR RN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 Y X N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 N2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 O Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 O CK N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 N4 Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hawtc_div16_tspct1

* divider
* the release is taken by equal flops on D2 and D2B. F picks the path whose edge
* lands FB's first rise on the next REF edge, for every dco phase against REF
.subckt hawtc_div16 D2 D2B VDD VSS RSTN FB FBB FBL
* release flops
* two small inverters of their own centre the release window on the REF edge
XID1 RSTN RD1 VDD VSS hawtc_div16_inv
XID2 RD1 RD VDD VSS hawtc_div16_inv
XA D2 RD AN VDD VSS hawtc_div16_tspc
XB D2B RD BN VDD VSS hawtc_div16_tspc
XIA AN A VDD VSS hawtc_div16_inv
XIB BN B VDD VSS hawtc_div16_inv
* path flag, no reset
XF A B F FN VDD VSS VDD VSS hawtc_div16_dffr
* static resets
* the static clocks start a D2 period after A, so their release is not timed
XIR1 RSTN R VDD VSS hawtc_div16_invx
XIR2 R RN VDD VSS hawtc_div16_invx
* stage 0, held at O0 = 1 until A
XS0 D2 O0 A VDD VSS hawtc_div16_tspct1
* the dynamic node O0 drives one small inverter only
XIC0 O0 C0 VDD VSS hawtc_div16_inv
* stages 1 to 3, ripple, reset to 011
XS1 C0 Q1B Q1 Q1B RN R VDD VSS hawtc_div16_dffs
XS2 Q1 Q2B Q2 Q2B RN R VDD VSS hawtc_div16_dffs
XS3 Q2 Q3B Q3 Q3B RN R VDD VSS hawtc_div16_dffr
* retiming on C0
* two more flops add the latency that puts the first FB rise on the next REF edge
XR1 C0 Q3 QR1 QR1B RN R VDD VSS hawtc_div16_dffr
XR2 C0 QR1 QR2 QR2B RN R VDD VSS hawtc_div16_dffr
XR3 C0 QR2 QR3 QR3B RN R VDD VSS hawtc_div16_dffr
* retiming on D2
XT1 D2 QR3 O1 VDD VSS hawtc_div16_tspc
XIO1 O1 O1B VDD VSS hawtc_div16_inv
* next D2 edge, both polarities
XT2A D2 O1 O2 VDD VSS hawtc_div16_tspco
XT2B D2 O1B O2N VDD VSS hawtc_div16_tspco
* half a period later on D2B
XFA D2B O2 OA VDD VSS hawtc_div16_tspco
XFB D2B O2N OB VDD VSS hawtc_div16_tspco
* path select
XMA1 O2N MA F FN VDD VSS hawtc_div16_tg
XMA2 OA MA FN F VDD VSS hawtc_div16_tg
XMB1 O2 MB F FN VDD VSS hawtc_div16_tg
XMB2 OB MB FN F VDD VSS hawtc_div16_tg
XOA MA FB VDD VSS hawtc_div16_invx
XOB MB FBB VDD VSS hawtc_div16_invx
* the logic's FB, an inverter of its own, so the logic's load stays off the
* detector's pair. its twin on MB keeps MA and MB equally loaded
XOL MA FBL VDD VSS hawtc_div16_invx
XOLD MB FBLD VDD VSS hawtc_div16_invx
* weak pair pulls the two edges together
XKA FB FBB VDD VSS hawtc_div16_inv
XKB FBB FB VDD VSS hawtc_div16_inv
* dummy flops for equal clock loads
XDM1 D2B VSS ODM1 VDD VSS hawtc_div16_tspc
XDM2 D2B VSS ODM2 VDD VSS hawtc_div16_tspc
* wire loads until drawn
CW1 FB VSS 5f
CW2 FBB VSS 5f
.ends hawtc_div16
