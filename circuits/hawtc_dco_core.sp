* hawtc_dco_core cross-coupled class-C core
.subckt hawtc_dco_core TP TN VCT VDD VSS TAIL[5] TAIL[4] TAIL[3] TAIL[2] TAIL[1]
+ TAIL[0] CLASSB EN IREF_DCO IREF_BP
* cross-coupled pair
* wide, so it carries the class-C current pulses at a low gate-source voltage and
* leaves the tail about 0.35 V for the dac
XM1 TP gp tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16
XM2 TN gn tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16
* gate coupling, ten times the pair's gate capacitance
XCC1 gp TN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2 gn TP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* gate bias resistors
* the rc is long against a cycle and short against the class switch, and their
* loss seen from the tank stays near 1 %
XRG1 vbg gp VSS sky130_fd_pr__res_high_po w=0.35 l=11
XRG2 vbg gn VSS sky130_fd_pr__res_high_po w=0.35 l=11
* gate bias decoupling at 2 f0
XCBG vbg VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* class select
* CLASSB = 0 passes the replica's vbc, CLASSB = 1 passes VCT through an lvt pmos
XIBP clbb CLASSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XIBN clbb CLASSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XSWC vbc clbb vbg VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XSWB vbg clbb VCT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
* class-C bias replica
* one finger of the pair over a resistor. the replica tracks the pair's threshold
* over corners and the resistor sets the tail's headroom
XRP IREF_BP IREF_BP vrs VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
XRR vrs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCBC IREF_BP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* class-c bias filter
* 330 k against 5 pF, a corner near 100 khz, bypassed while the start-up holds and for
* about 0.6 us after each class change, so the replica recharges vbc after vbg's
* charge is shared onto it
XRBC IREF_BP vbc VSS sky130_fd_pr__res_xhigh_po w=0.35 l=45
XCBC2 vbc VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* lvt switches, since vbc sits near 1 V
XBCH IREF_BP hold vbc VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
* one pass path for each direction of the class change
XBCB1 IREF_BP CLASSB bcm1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XBCB2 bcm1 cldb vbc VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XBCC1 IREF_BP clbb bcm2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XBCC2 bcm2 clda vbc VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
* tail dac
* an lvt follower sets vgt for the diode XTD. the mim on IREF_DCO keeps the
* follower loop's crossing below the vgt pole
XTD IREF_DCO vgt VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
XTF VDD IREF_DCO vgt VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
XTR vgt VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XTC IREF_DCO VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* gate line filter
* the dac multiplies the reference's noise by about 270. the follower's gate is
* filtered, and a copy of the follower drives the dac's gates and takes the channel
* charge that a switching bit gives back. an rc on the gates themselves held that
* charge for microseconds
* 210 k against 20 pF, a corner near 40 khz
XRF IREF_DCO vgf VSS sky130_fd_pr__res_high_po w=0.35 l=215
XCF vgf VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* filter precharge
* a boost from VDD lifts vgf above its final value, then the diode's helper loop pulls
* it back through the bypass, which is released once vgf has settled
XPB vgf boostn VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5
XPF IREF_DCO holdn vgf VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
* half-size dummy, takes back the channel charge that the bypass leaves on vgf
XPFD vgf holdd vgf VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
* copies of XTF and XTR, so vgd sits at vgt. the copy's drain stays open until the
* boost's overshoot has gone, which keeps the dac off through it
XPG vgdd liven VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XTG vgdd vgf vgd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
XTL vgd VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
* units at L = 0.5 for output resistance, wide for a low saturation voltage.
* bit i is 2^i units behind a switch of 2^i units
XT0 nb0 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=1
XT1 nb1 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=2
XT2 nb2 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=4
XT3 nb3 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=8
XT4 nb4 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=16
XT5 nb5 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=32
XS0 tail TAIL[0] nb0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1
XS1 tail TAIL[1] nb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2
XS2 tail TAIL[2] nb2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4
XS3 tail TAIL[3] nb3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8
XS4 tail TAIL[4] nb4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16
XS5 tail TAIL[5] nb5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=32
* tail capacitor, low impedance at 2 f0
* the pfet gate capacitor has its well at VDD, which keeps its oxide within 1.95 V
XCT1 tail VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
XCT2 VDD tail VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m=100
* start-up timing from EN
* rc delays into inverters: the boost ends near 0.45 us, the copy starts near 0.9 us
* and the hold ends near 1.3 us (tt)
XRD1 EN d1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XCD1 d1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRD3 EN d3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XCD3 d3 VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XRD2 EN d2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XCD2 d2 VSS sky130_fd_pr__cap_mim_m3_1 w=48 l=48
* inverters on the slow nodes at L = 0.5, which limits their current through the
* crossing
XI1N d1b d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI1P d1b d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XI3N liven d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI3P liven d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XI2N hold d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI2P hold d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XI4N holdn hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI4P holdn hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* the dummy's gate switches after the bypass's
XI7N holdd holdn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI7P holdd holdn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* boost while EN = 1 and d1 is low
XN1A boostn EN nm1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN1B nm1 d1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN1C boostn EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1D boostn d1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* class change one-shot, CLASSB delayed about 0.6 us
XRD4 CLASSB d4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XCD4 d4 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XI5N cldb d4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI5P cldb d4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XI6N clda cldb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI6P clda cldb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* tank padding capacitor
* two antiparallel mims keep the plates symmetric. their size puts the range's
* centre on 3.2 GHz at mid codes, tt
XCP1 TP TN sky130_fd_pr__cap_mim_m3_1 w=15.35 l=15.35
XCP2 TN TP sky130_fd_pr__cap_mim_m3_1 w=15.35 l=15.35
.ends hawtc_dco_core
