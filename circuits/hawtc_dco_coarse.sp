* hawtc_dco_coarse: coarse capacitor bank of the DCO, 64 bands.
* HAWTC architecture, Blocks and ports; HAWTC block interfaces, Tank budget.
* CC[5:0] binary, bit i = 2^i unit cells (m = U on every device) for
* matching; a bit at 1 adds capacitance. One unit is a differential MIM pair
* across an NMOS switch: LSB 10.6 fF differential (about 10 MHz at 3.2 GHz),
* 63 LSB = 0.67 pF.
* Measured (bank_cv_coarse, 0.9 V differential peak at 1.3 V, 3.2 GHz):
*   LSB 10.60 fF at tt, 12.62 fF at ss_hot, 8.80 fF at ff_cold (every step
*   within 0.3 % of the mean); bank 161 to 829 fF at tt, 174 to 969 fF at
*   ss_hot, 148 to 702 fF at ff_cold (CC = 0 to 63); tank Q with the
*   Q = 10 coil at CC = 63: 8.9, 8.1, 9.4.
*
* Off state: the switch gate is at 0 and each bottom plate is held at its own
* tank node's common mode (1.3 V) by a small PMOS across its MIM, so the switch
* and its junctions stay reverse biased over the whole 0.45 V swing, and every
* device stays within 1.95 V (HAWTC design review, R10; bank_cv_coarse at
* ff_cold: 1.90 V settled, 1.93 V at a code edge). The PMOS sits
* across the MIM, so it carries no DC current and only the MIM-to-parasitic
* fraction of the swing: its loss is negligible.
* On state: the switch gate is at VDD and both bottom plates are pulled to VSS,
* so the switch works at full gate drive (Vgs = VDD).

* One LSB unit (10.6 fF differential step). G high: capacitance on.
.subckt hawtc_dco_coarse_unit TP TN G VDD VSS U=1
* U: unit cells in parallel (2^i for bit i), given to every device as m.
* MIM pair: 3.445 x 3.445 um is 25.85 fF at 2 fF/um2 with the kit's 0.15 um
* edge growth. On: 13 fF differential (two in series, plus the bias PMOS's
* drain junction across each MIM). Off: each MIM in series with about 7 fF of
* switch and pull-down parasitics on its bottom plate, about 2.6 fF
* differential. Step 10.6 fF.
XCP TP A sky130_fd_pr__cap_mim_m3_1 w=3.445 l=3.445 m={U}
XCN TN B sky130_fd_pr__cap_mim_m3_1 w=3.445 l=3.445 m={U}
* Switch: 10 um in 4 fingers, series loss about 90 ohm a unit at tt: 63 units
* in parallel (1.4 ohm) leave the tank Q at 8.9 at CC = 63 at tt and 8.0 at
* ss_hot (coil Q = 10). Its overlap and junctions (about 5 fF a side) set most
* of the off-state remainder.
XSW A G B VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 m={U}
+ ad=1.45 as=2.18 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029
* Pull-downs: minimum devices; they only set the on-state DC (0 V) of the plates.
XPDA A G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={U}
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XPDB B G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={U}
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* Off-state bias: PMOS across each MIM, on when G = 0. Minimum size: after a
* turn-off the plate climbs from 0 to 1.3 V in about 5 ns (0.42/0.5 took 10 ns),
* and with only about 20 % of the swing across it the loss stays small (an off
* unit is about 1.1 Mohm differential). Its n-well is its source, the tank
* node: right after a turn-off the plate swings about 0.6 V below VSS (switch
* charge plus the coupled swing), which against an n-well at VDD was 2.35 V.
XPUA TP G A TP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={U}
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XPUB TN G B TN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={U}
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends hawtc_dco_coarse_unit

* Gate driver of one bit: two inverters, G = C. The second scales with the
* bit's unit count (U) so that every bit switches in about the same time.
.subckt hawtc_dco_coarse_drv C G VDD VSS U=1
XN1 CB C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XP1 CB C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XN2 G CB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m={U}
+ ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XP2 G CB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={U}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends hawtc_dco_coarse_drv

.subckt hawtc_dco_coarse TP TN VDD VSS CC[5] CC[4] CC[3] CC[2] CC[1] CC[0]
XD5 CC[5] G5 VDD VSS hawtc_dco_coarse_drv U=32
XD4 CC[4] G4 VDD VSS hawtc_dco_coarse_drv U=16
XD3 CC[3] G3 VDD VSS hawtc_dco_coarse_drv U=8
XD2 CC[2] G2 VDD VSS hawtc_dco_coarse_drv U=4
XD1 CC[1] G1 VDD VSS hawtc_dco_coarse_drv U=2
XD0 CC[0] G0 VDD VSS hawtc_dco_coarse_drv U=1
XU5 TP TN G5 VDD VSS hawtc_dco_coarse_unit U=32
XU4 TP TN G4 VDD VSS hawtc_dco_coarse_unit U=16
XU3 TP TN G3 VDD VSS hawtc_dco_coarse_unit U=8
XU2 TP TN G2 VDD VSS hawtc_dco_coarse_unit U=4
XU1 TP TN G1 VDD VSS hawtc_dco_coarse_unit U=2
XU0 TP TN G0 VDD VSS hawtc_dco_coarse_unit U=1
.ends hawtc_dco_coarse
