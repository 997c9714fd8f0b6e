* hawtc_tankreg centre-tap regulator
.subckt hawtc_tankreg VDD VSS EN IREF_REG VCT
* enable inverter
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bias, L = 1 um mirrors for output resistance
XMD IREF_REG IREF_REG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN = 0 turns every mirror off
XMDOFF IREF_REG enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* amplifier tail
XMT tl IREF_REG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bleed keeps the follower biased with the core off
XMB VCT IREF_REG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference divider
* a ratio of like resistors holds over every resistor corner where IREF_REG times
* a resistor would not, and it lowers VCT with VDD to keep the pass device's
* dropout at low supply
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
* divider switch, small against the lower resistors
XRSW rsw EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference filter
XCREF VSS vref VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* error amplifier, vref on the non-inverting side
XA1 am vref tl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 ng VCT tl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt load
* lets ng reach near VDD at low supply. a regular pfet of this size starved the
* amplifier
XA3 am am VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA4 ng am VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* dominant pole on the pass gate
XCC ng VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* EN = 0 turns VCT off
XNGOFF ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass follower
* native thick oxide, so its gate sits only a little above VCT and no 1.95 V limit
* applies to it
XP VDD ng VCT VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58
* VCT decoupling, mim stacked over mos
XCD1 VSS VCT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 m=50 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD2 VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=28 m=10
.ends hawtc_tankreg
