* hawtc_clkbuf cml to cmos clock buffer with duty-cycle loop

.subckt hawtc_clkbuf TP TN VDD VSS IREF_BUF CK CKB
* signal path, one chain a side
XA TP VB MA CK VDD VSS hawtc_clkbuf_chain
XB TN VB MB CKB VDD VSS hawtc_clkbuf_chain
* cross-coupling at the last stage inputs
* a sixth of the driving stage keeps CK and CKB complementary. a third latched
* against a small tank swing
XXA MA MB VDD VSS hawtc_clkbuf_inv wn=1 wp=2
XXB MB MA VDD VSS hawtc_clkbuf_inv wn=1 wp=2

* duty sense
* CK and CKB sum into SK through an rc pole well above the loop's crossing. their
* fundamentals cancel there
XRSA CK SK VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSB CKB SK VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCSK SK VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* half supply from equal resistors
XRH1 VDD HALF VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRH2 HALF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCHF HALF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* duty amplifier
* SK on the inverting side, so VB falls when CK and CKB are high too long
* tail mirrored 1:2 from IREF_BUF, wide enough to stay saturated
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XMIB IREF_BUF IREF_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT NT IREF_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair near weak inversion, so an offset of a few mV is a small duty error.
* 0.5 um long for matching but short enough to keep NT's pole out of the loop
XMPA NL HALF NT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB VB SK NT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 NL NL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 VB NL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integrating capacitor, sets the loop's crossing well under the SK pole
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* wire loads until drawn
CWCK CK VSS 5f
CWCKB CKB VSS 5f
.ends hawtc_clkbuf

* one chain
.subckt hawtc_clkbuf_chain IN VB M OUT VDD VSS
* ac coupling, keeps most of the swing on the first gate
XCC IN G sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* self bias and duty trim
* RF holds G at the first inverter's trip point and RI moves it from VB. VB straight
* on G put the chain's dc gain into the loop, whose gain then swung widely and
* rang at ss_hot
XRF G A VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRI VB G VSS sky130_fd_pr__res_high_po w=0.35 l=30
* gain inverter, wide enough to switch a small tank against the cross-coupling
XI1 G A VDD VSS hawtc_clkbuf_inv wn=2 wp=4
* tapered drivers into the serializer load
* four stages, not three, since three had too little gain for a small tank at
* ss_hot
XI2 A A2 VDD VSS hawtc_clkbuf_inv wn=3 wp=6
XI3 A2 M VDD VSS hawtc_clkbuf_inv wn=6 wp=12
XI4 M OUT VDD VSS hawtc_clkbuf_inv wn=12 wp=24
.ends hawtc_clkbuf_chain

* inverter, wp = 2 wn balances the edges
.subckt hawtc_clkbuf_inv IN OUT VDD VSS wn=1 wp=2
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends hawtc_clkbuf_inv
