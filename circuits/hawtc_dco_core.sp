* hawtc_dco_core: NMOS cross-coupled class-C core of the DCO (HAWTC architecture,
* Blocks and ports). Gates AC-coupled by cap_mim_m3_1 and biased through res_high_po
* from a replica on IREF_BP (class-C); CLASSB = 1 moves the gate bias node to VCT
* (class-B). Binary tail DAC mirrored from IREF_DCO, LSB 100 uA, with a large tail
* capacitor. The core also carries the tank's fixed padding capacitor.
* Ports: TP TN VCT VDD VSS TAIL[5:0] CLASSB IREF_DCO IREF_BP.
.subckt hawtc_dco_core TP TN VCT VDD VSS TAIL[5] TAIL[4] TAIL[3] TAIL[2] TAIL[1]
+ TAIL[0] CLASSB IREF_DCO IREF_BP
* --- cross-coupled pair: 16 x 6 um / 0.15 um each side. With ideal tails at the
* same 0.7 V gate bias, 8 x 6 um at 3.5 mA left its tail at 0.06 V and 16 x 6 um at
* 3.2 mA at 0.14 V (scratch class-C deck, tt): the wider pair carries the class-C current pulses at
* a lower gate-source voltage, which leaves the tail near 0.35 V for the DAC. It
* needs gm > 2 / Rp = 6.6 mS to start, and starts in class-C from a 1 mA, 100 ps
* kick at tt (dco_tune.sp)
XM1 TP gp tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16
XM2 TN gn tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16
* --- gate coupling: 25 um x 25 um MIM, about 1.3 pF, over 10 x the pair's gate
* capacitance, so the gates see 0.9 or more of the opposite drain's swing
XCC1 gp TN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2 gn TP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* --- gate bias resistors: res_high_po 0.35 um x 11 um, about 12 k (head included):
* 12 k x 1.3 pF = 16 ns, long against a 0.31 ns cycle, short against the 2 us class
* switch; their loss seen from the tank is 80 x the single-ended Rp (about 1 %)
XRG1 vbg gp VSS sky130_fd_pr__res_high_po w=0.35 l=11
XRG2 vbg gn VSS sky130_fd_pr__res_high_po w=0.35 l=11
* gate bias node decoupling (the gates' common mode at 2 f0): 1 pF MIM
XCBG vbg VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* --- class select: CLASSB = 0 passes the replica's vbc to vbg (NMOS), CLASSB = 1
* passes VCT (PMOS lvt, its shortest length 0.35 um: 1.3 V of gate drive)
XIBP clbb CLASSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XIBN clbb CLASSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XSWC vbc clbb vbg VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XSWB vbg clbb VCT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
* --- class-C bias replica: IREF_BP (15 uA) through a diode-connected one-sixteenth
* finger of the pair (6 / 0.15) over res_high_po 0.35 x 20 um (about 20 k): vbc =
* Vgs(replica) + 0.31 V, 1.02 V at tt. In oscillation the tail capacitor holds the
* tail where the pair's short conduction near each gate peak carries the DAC's
* current: the pair's mean gate-source voltage (0.66 to 0.68 V at tail codes 32 to
* 40, tt) sits below the replica's quiescent 0.71 V, and the tail sits at 0.34 to
* 0.36 V, the DAC's headroom (scratch DCO deck, tt). The replica tracks the pair's
* threshold over corners; the resistor sets the headroom.
XRP IREF_BP IREF_BP vrs VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
XRR vrs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCBC IREF_BP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCBC2 vbc VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
RBC IREF_BP vbc 1
* --- tail DAC: IREF_DCO (15 uA) into a 6 / 0.5 um device whose gate line vgt is
* driven by an lvt follower (beta helper): the follower holds vgt against the
* channel charge that a DAC bit gives back when it switches (about 0.3 pC for bit
* 3 on 11 pF of DAC gates), which with a plain diode moved vgt by tens of mV and
* took 50 ns to recover. Follower 16 / 0.15 lvt at 100 uA (res_high_po 0.35 x 7 um,
* about 7 k, from vgt at 0.69 V): IREF_DCO sits at 1.35 V (1.33 V at ss_hot),
* leaving the bias block's PMOS mirror 0.38 V at 1.71 V. The 2 pF MIM on IREF_DCO
* sets the helper loop's crossover near gm / C = 0.2 mS / 2 pF = 16 MHz, below the
* vgt pole (about 0.6 k x 11 pF, 25 MHz).
* Units 45 / 0.5 um: 101 uA each at a 0.35 V tail (DC check, tt); L = 0.5 um for
* output resistance, W wide for a saturation voltage near 0.1 V at the 0.35 V
* tail. Bit i: 2^i units behind a series switch of 2^i x 4 / 0.15.
XTD IREF_DCO vgt VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
XTF VDD IREF_DCO vgt VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
XTR vgt VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XTC IREF_DCO VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XT0 nb0 vgt VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=1
XT1 nb1 vgt VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=2
XT2 nb2 vgt VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=4
XT3 nb3 vgt VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=8
XT4 nb4 vgt VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=16
XT5 nb5 vgt VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.5 m=32
XS0 tail TAIL[0] nb0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1
XS1 tail TAIL[1] nb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2
XS2 tail TAIL[2] nb2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4
XS3 tail TAIL[3] nb3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8
XS4 tail TAIL[4] nb4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16
XS5 tail TAIL[5] nb5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=32
* --- tail capacitor: 2 x 30 um x 30 um MIM (3.7 pF) and an inverted pfet gate
* capacitor of 100 x 10 um / 1 um (about 8 pF; gate at the tail, well at VDD: 1.5 V
* across its oxide). 12 pF is 2 ohm at 2 f0 = 6.4 GHz
XCT1 tail VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
XCT2 VDD tail VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m=100
* --- tank padding capacitor: two antiparallel MIMs across the tank (symmetric
* plates), about 0.95 pF differential, setting the range's centre: 3.2 GHz at
* CC = 31, CF = 32, CP = 16, tt, class-C with the loop's loads on the tank. With
* 2 x 16 x 16 um the centre came out at 3.108 GHz and with 2 x 15.25 x 15.25 um at
* 3.212 GHz (dco_tune.sp via dco.measure, tt); 15.35 um adds the 6 fF a capacitor
* that takes off the last 12 MHz.
XCP1 TP TN sky130_fd_pr__cap_mim_m3_1 w=15.35 l=15.35
XCP2 TN TP sky130_fd_pr__cap_mim_m3_1 w=15.35 l=15.35
.ends hawtc_dco_core
