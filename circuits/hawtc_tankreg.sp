* hawtc_tankreg: regulated coil centre tap VCT = 1.3 V at tt for the DCO core, up to
* 6 mA (HAWTC architecture, Blocks and ports; design review R10: with the centre tap
* at 1.3 V instead of VDD, no thin-oxide device of the DCO sees over 1.95 V).
* Ports: VDD VSS EN IREF_REG VCT.
* Tank regulator bench (dco_tankreg.sp), VCT at 0 / 6 / 1 mA and droop of a 10 ns
* 0 -> 6 mA step: tt 1.304 / 1.288 / 1.297 V, 0.17 V; ss_hot 1.244 / 1.224 /
* 1.237 V, 0.24 V; ff_cold 1.367 / 1.355 / 1.361 V, 0.12 V. The pass gate sits at
* 1.37 V with 6 mA at ss_hot (VDD 1.71 V). Inside the DCO, VCT holds 1.29 V at
* tail code 40 (dco.find_presets, tt).
*
* Reference: VDD x 13/18 from a res_high_po ratio (1.300 V at 1.8 V, 1.235 V at
* 1.71 V, 1.365 V at 1.89 V). A ratio of like resistors holds to the match of the
* units over every res corner, where IREF_REG x R would follow IREF_REG's 10 to 20 uA
* spread (HAWTC block interfaces, Bias) by +-33 %, and it lowers VCT with VDD, which
* keeps the pass device's dropout at 1.71 V. IREF_REG biases the error amplifier,
* the bleed and the EN logic's pull-downs.
* Pass device: a native thick-oxide follower (nfet_03v3_nvt): its gate sits only
* 0.1 to 0.3 V above VCT, so the error amplifier reaches it from 1.71 V, and a
* follower with a large capacitor on its source is stable with the amplifier's pole
* dominant.
.subckt hawtc_tankreg VDD VSS EN IREF_REG VCT
* --- EN: ENB = not EN (small static inverter)
XIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* --- bias: IREF_REG (15 uA) into a diode; mirrors of L = 1 um for output resistance
XMD IREF_REG IREF_REG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
* EN = 0 pulls the mirror gate down: amplifier, bleed and reference divider off
XMDOFF IREF_REG enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
* amplifier tail, 4 x IREF = 60 uA
XMT tl IREF_REG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
* bleed from VCT, 2 x IREF = 30 uA: keeps the follower biased with the core off
XMB VCT IREF_REG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
* --- reference divider, 5 units over 13 units of res_high_po 0.35 x 10 um (about
* 11 k each with heads, 195 k in all: 9 uA from VDD); its bottom switch opens with
* EN = 0
XRT1 VDD rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRT2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRT3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRT4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRT5 rt4 vref VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB1 vref rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB9 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB10 rb9 rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB11 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB12 rb11 rb12 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB13 rb12 rsw VSS sky130_fd_pr__res_high_po w=0.35 l=10
* divider switch: a few hundred ohm on, under 0.3 % of the 140 k below the tap
XRSW rsw EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
* reference filter: 36 k source x 1.7 pF MOS capacitor (200 um2 inverted), 3 MHz
XCREF VSS vref VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=2
* --- error amplifier: NMOS pair (inputs at 1.3 V, tail node near 0.7 V), PMOS mirror;
* vref on the diode side (non-inverting), VCT on the output side
XA1 am vref tl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
XA2 ng VCT tl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
* load: pfet_01v8_lvt 16 / 0.5 (30 uA at a source-gate voltage near 0.55 V and a
* saturation voltage near 0.1 V), so that ng reaches 1.55 V from 1.71 V; a
* pfet_01v8 of 4 / 0.5 needs 1.3 V for 30 uA and starved the amplifier (tt)
XA3 am am VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5
XA4 ng am VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5
* dominant pole: 1 pF MIM on the pass gate
XCC ng VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* EN = 0 holds the pass gate at VSS: VCT off
XNGOFF ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
* --- pass follower: native nfet_03v3_nvt, 30 x 10 um / 0.5 um (thick oxide: no
* 1.95 V limit on it); 6 mA at a gate-source voltage of 0.15 V with the body at
* VSS (dco_tankreg.sp, tt)
XP VDD ng VCT VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=30
* --- decoupling of VCT: 20 um x 5 um nfet_01v8 gate capacitors, 50 of them (about
* 40 pF at 1.3 V, 5000 um2), and a 17 pF MIM stacked over them (10 x 30 um x 28 um)
XCD1 VSS VCT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 m=50
XCD2 VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=28 m=10
.ends hawtc_tankreg
