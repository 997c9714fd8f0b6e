* hawtc_clkbuf: CML-to-CMOS buffer from the tank to the serializer clock.
* HAWTC architecture, Blocks and ports: TP TN VDD VSS IREF_BUF CK CKB.
*
* Each tank node is AC-coupled (MIM) into an inverter chain: a gain inverter
* self-biased at its trip point by a feedback resistor, two inverters and the
* output driver (four inversions, so CK, driven from TP, rises when TP - TN
* rises). A duty-cycle loop trims both chains from one node VB through
* a second resistor into each first gate: CK and CKB are averaged by an RC
* filter into SK, a 5-transistor OTA (tail from IREF_BUF) compares SK with
* VDD / 2 and integrates the difference on VB. When CK and CKB are high too
* long, VB falls, the first inverters' outputs sit higher and the high time
* of CK and CKB shrinks, so the loop holds their mean duty near 50 % whatever the
* chain's rise and fall asymmetry at a corner or amplitude.
* Weak cross-coupled inverters between the two chains at the inputs of the
* last stage keep CK and CKB complementary (their differential error).
* The 100 fF serializer loads are the deck's, not the cell's.

.subckt hawtc_clkbuf TP TN VDD VSS IREF_BUF CK CKB
* --- signal path: chain from TP to CK, chain from TN to CKB (identical)
XA TP VB MA CK VDD VSS hawtc_clkbuf_chain
XB TN VB MB CKB VDD VSS hawtc_clkbuf_chain
* cross-coupling at the last stage inputs (MA, MB): a sixth of the stage that
* drives them. A third latched against a 0.5 V tank at tt in an earlier cut
* (HAWTC note, Clock buffer: latching at small swing)
XXA MA MB VDD VSS hawtc_clkbuf_inv wn=1 wp=2
XXB MB MA VDD VSS hawtc_clkbuf_inv wn=1 wp=2

* --- duty sense: CK and CKB summed into SK, about 20 kohm each and 50 fF
* (pole near 300 MHz, ten times over the loop's crossing); CK and CKB are
* complementary, so their fundamentals cancel at SK and a few mV are left
XRSA CK SK VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSB CKB SK VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCSK SK VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* VDD / 2: two equal resistors (ratio holds at every corner), about 9 uA
XRH1 VDD HALF VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRH2 HALF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCHF HALF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* --- OTA: NMOS pair at a 0.9 V common mode, PMOS mirror load, output VB;
* SK on the inverting side: VB falls when CK and CKB are high too long
* bias: IREF_BUF into its diode NMOS (HAWTC interfaces, Bias); the tail mirrors
* it 1:2, about 6.5 uA (the diode sits near 0.6 V, the tail at 0.2 V); wide
* enough to stay saturated (Vdsat 0.09 to 0.15 V over the corners)
XMIB IREF_BUF IREF_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1
XMT NT IREF_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
* pair near weak inversion (3.3 uA each, gm 55 to 75 uS): an offset of a few
* mV is a few tenths of a percent of duty (SK moves VDD per unit duty); long
* enough (0.5 um) for matching, short enough to keep NT's pole out of the loop
XMPA NL HALF NT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMPB VB SK NT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
XML1 NL NL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
XML2 VB NL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
* integrating capacitor, about 0.4 pF: gm / C near 160 Mrad/s; SK moves about
* 0.5 to 1 V per volt of VB, so the loop crosses unity near 13 to 26 MHz,
* well under the SK pole (about 300 MHz): it settles within 20 to 40 ns
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* wire loads on the outputs that leave the block (HAWTC interfaces, Wire loads)
CWCK CK VSS 5f
CWCKB CKB VSS 5f
.ends hawtc_clkbuf

* one chain: MIM coupling, self-biased first inverter trimmed from VB, three
* tapered inverters
.subckt hawtc_clkbuf_chain IN VB M OUT VDD VSS
* 4 x 4 um MIM, about 32 fF: keeps about 0.85 of the swing over the first
* inverter's gate; the tank sees the two in series, about 5 to 6 fF a node
XCC IN G sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* self-bias: RF (about 30 kohm) from A holds G at the first inverter's trip
* point; RI (the same) from VB moves A's mean by RF / RI (VB - trip), the
* duty loop's handle. The chain's DC gain stays out of the loop: VB straight
* on G made the loop gain swing twentyfold and ring at ss_hot (HAWTC note,
* Clock buffer: the duty loop's gain). Gate high-pass corner near 0.5 GHz (RF
* divided by the inverter's gain, in parallel with RI, on 40 fF).
XRF G A VSS sky130_fd_pr__res_high_po w=0.35 l=30
XRI VB G VSS sky130_fd_pr__res_high_po w=0.35 l=30
* first inverter: gain at 3.2 GHz of about 2 into the second stage; at
* wn = 1 a 0.5 V tank at tt did not switch the chain against the cross-coupling
XI1 G A VDD VSS hawtc_clkbuf_inv wn=2 wp=4
* fanout about 2 a stage into 105 fF (100 fF serializer load and 5 fF wire).
* Four stages, not three: with three the chain had too little gain at 3.2 GHz
* for a 0.4 V tank at ss_hot (HAWTC note, Clock buffer: too little gain in
* three stages at ss_hot); this chain still switches a 0.3 V tank there
XI2 A A2 VDD VSS hawtc_clkbuf_inv wn=3 wp=6
XI3 A2 M VDD VSS hawtc_clkbuf_inv wn=6 wp=12
XI4 M OUT VDD VSS hawtc_clkbuf_inv wn=12 wp=24
.ends hawtc_clkbuf_chain

* inverter at minimum length; wp = 2 wn about balances rise and fall
.subckt hawtc_clkbuf_inv IN OUT VDD VSS wn=1 wp=2
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends hawtc_clkbuf_inv
