* hawtc_dco_core cross-coupled class-C core
.subckt hawtc_dco_core TP TN VCT VDD VSS TAIL[5] TAIL[4] TAIL[3] TAIL[2] TAIL[1]
+ TAIL[0] CLASSB EN IREF_DCO IREF_BP
* cross-coupled pair
* wide, so it carries the class-C current pulses at a low gate-source voltage
* junctions of each finger from its width, with the kit's 0.29 um of diffusion
* beside the gate
XM1 TP gp tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16
XM2 TN gn tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16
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
* CLASSB = 0 passes the replica's vbc, CLASSB = 1 passes VCT through an lvt pmos.
* the vbc switch is lvt and wide: vbg carries the gates' coupling capacitors, and
* it follows vbc near 0.9 V within 0.4 us of the class switch (ss_hot)
XIBP clbb CLASSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBN clbb CLASSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSWC vbc clbb vbg VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSWB vbg clbb VCT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* class-C bias replica
* a device of the pair's length over a resistor, at the pair's mean current density
* in class-C (3.8 mA over 192 um at tail code 40, tt, against 15 uA over 0.75 um).
* the resistor is short, so the tail sits low enough that the pair stays in
* saturation at the crest of the top amplitude (ss_hot)
XRP IREF_BP IREF_BP vrs VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XRR vrs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1
XCBC IREF_BP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* class-C bias filter
* 330 k against 5 pF, a corner near 100 khz, bypassed while the start-up holds and for
* about 0.6 us after each class change, so the replica recharges vbc after vbg's
* charge is shared onto it
XRBC IREF_BP vbc VSS sky130_fd_pr__res_xhigh_po w=0.35 l=45
XCBC2 vbc VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* lvt switches, since vbc sits near 1 V
XBCH IREF_BP hold vbc VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one pass path for each direction of the class change
XBCB1 IREF_BP CLASSB bcm1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBCB2 bcm1 cldb vbc VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBCC1 IREF_BP clbb bcm2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBCC2 bcm2 clda vbc VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail dac
* an lvt follower sets vgt for the diode XTD. the mim on IREF_DCO keeps the
* follower loop's crossing below the vgt pole
XTD IREF_DCO vgt VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTF VDD IREF_DCO vgt VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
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
XPB vgf boostn VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPF IREF_DCO holdn vgf VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half-size dummy, takes back the channel charge that the bypass leaves on vgf
XPFD vgf holdd vgf VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copies of XTF and XTR, so vgd sits at vgt. the copy's drain stays open until the
* boost's overshoot has gone, which keeps the dac off through it
XPG vgdd liven VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTG vgdd vgf vgd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTL vgd VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
* cascode bias, a third copy four times wider at a quarter of the current. vcas sits
* about 0.11 V above vgd, which leaves the units 0.13 V under the lvt switches, and
* it takes the switches' gate charge off the dac's line
XTH vgdd vgf vcas VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
XTV vcas VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCV vcas VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* units at L = 0.5 for output resistance, wide for a low saturation voltage.
* bit i is 2^i units behind an lvt switch of 2^i units
XT0 nb0 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=49 l=0.5 ad=14.21 as=14.21 pd=98.58 ps=98.58 m=1
XT1 nb1 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=49 l=0.5 ad=14.21 as=14.21 pd=98.58 ps=98.58 m=2
XT2 nb2 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=49 l=0.5 ad=14.21 as=14.21 pd=98.58 ps=98.58 m=4
XT3 nb3 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=49 l=0.5 ad=14.21 as=14.21 pd=98.58 ps=98.58 m=8
XT4 nb4 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=49 l=0.5 ad=14.21 as=14.21 pd=98.58 ps=98.58 m=16
XT5 nb5 vgd VSS VSS sky130_fd_pr__nfet_01v8 w=49 l=0.5 ad=14.21 as=14.21 pd=98.58 ps=98.58 m=32
XS0 tail sg0 nb0 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XS1 tail sg1 nb1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
XS2 tail sg2 nb2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
XS3 tail sg3 nb3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8
XS4 tail sg4 nb4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=16
XS5 tail sg5 nb5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=32
* switch drivers
* an on switch has its gate at vcas, so it runs as a cascode and the tail's voltage
* and noise do not reach the units
XD0N tb0 TAIL[0] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0P tb0 TAIL[0] VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD0H vcas TAIL[0] sg0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0L sg0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N tb1 TAIL[1] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P tb1 TAIL[1] VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1H vcas TAIL[1] sg1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1L sg1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N tb2 TAIL[2] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P tb2 TAIL[2] VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2H vcas TAIL[2] sg2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2L sg2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3N tb3 TAIL[3] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P tb3 TAIL[3] VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3H vcas TAIL[3] sg3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3L sg3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4N tb4 TAIL[4] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4P tb4 TAIL[4] VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4H vcas TAIL[4] sg4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4L sg4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5N tb5 TAIL[5] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5P tb5 TAIL[5] VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD5H vcas TAIL[5] sg5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5L sg5 tb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail capacitor, low impedance at 2 f0
* the pfet gate capacitor has its well at VDD, which keeps its oxide within 1.95 V
XCT1 tail VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
XCT2 VDD tail VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100
* start-up timing from EN
* rc delays into inverters: the boost ends near 0.34 us, the copy starts near 0.68 us
* and the hold ends near 1.24 us after EN (tt)
XRD1 EN d1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XCD1 d1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRD3 EN d3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XCD3 d3 VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XRD2 EN d2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XCD2 d2 VSS sky130_fd_pr__cap_mim_m3_1 w=48 l=48
* inverters on the slow nodes at L = 0.5, which limits their current through the
* crossing
XI1N d1b d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P d1b d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N liven d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P liven d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N hold d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P hold d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N holdn hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P holdn hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the dummy's gate switches after the bypass's
XI7N holdd holdn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI7P holdd holdn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* boost while EN = 1 and d1 is low
XN1A boostn EN nm1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1B nm1 d1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1C boostn EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1D boostn d1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* class change one-shot, CLASSB delayed about 0.6 us
XRD4 CLASSB d4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XCD4 d4 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XI5N cldb d4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5P cldb d4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI6N clda cldb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI6P clda cldb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tank padding capacitor
* two antiparallel mims keep the plates symmetric. with the banks extracted their
* size splits the margins of the range's ends, fmax at ss_hot and fmin at ff_cold
XCP1 TP TN sky130_fd_pr__cap_mim_m3_1 w=14.19 l=14.19
XCP2 TN TP sky130_fd_pr__cap_mim_m3_1 w=14.19 l=14.19
.ends hawtc_dco_core
