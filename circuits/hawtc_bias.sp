* hawtc_bias beta-multiplier reference

.subckt hawtc_bias VDD VSS EN IREF_DCO IREF_BP IREF_PD IREF_DIV IREF_BUF IREF_REG
* enable inverter
* diffusion 0.29 um beside each gate: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
XMEN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* core
* long nmos for output resistance and matching, W/L = 1 keeps M1 out of weak
* inversion at every corner
XM1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 PB NB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RS sets the current, 1 um wide for matching
XRS NS VSS VSS sky130_fd_pr__res_high_po w=1 l=41
* pmos mirror at L = 1
* the gates of every pmos on PB set how fast the core settles after the start-up
* kick, so they are kept small. the few percent of channel-length modulation this
* leaves is absorbed by RS
XM3 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs, two core units each
* mult = m gives the kit's mismatch the area of both units
XO1 IREF_DCO PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2 IREF_BP  PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3 IREF_PD  PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO4 IREF_DIV PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO5 IREF_BUF PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO6 IREF_REG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* MSD is a weak pull-up on S, on only with EN = 1
XMSD S ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MSN pulls S low once NB carries the core current
XMSN S NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSK kicks PB low while S is high
XMSK PB S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S held low while disabled
XMSO S ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable switches
XMPD PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads until drawn
CW1 IREF_DCO VSS 5f
CW2 IREF_BP VSS 5f
CW3 IREF_PD VSS 5f
CW4 IREF_DIV VSS 5f
CW5 IREF_BUF VSS 5f
CW6 IREF_REG VSS 5f
.ends hawtc_bias
