* hawtc_bias beta-multiplier reference

.subckt hawtc_bias VDD VSS EN IREF_DCO IREF_BP IREF_PD IREF_DIV IREF_BUF IREF_REG
* enable inverter
XMEN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMEP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* core
* long nmos for output resistance and matching, W/L = 1 keeps M1 out of weak
* inversion at every corner
XM1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XM2 PB NB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4
* RS sets the current, 1 um wide for matching
XRS NS VSS VSS sky130_fd_pr__res_high_po w=1 l=41
* pmos mirror at L = 1
* the gates of every pmos on PB set how fast the core settles after the start-up
* kick, so they are kept small. the few percent of channel-length modulation this
* leaves is absorbed by RS
XM3 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XM4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1

* outputs, two core units each
* mult = m gives the kit's mismatch the area of both units
XO1 IREF_DCO PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2
XO2 IREF_BP  PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2
XO3 IREF_PD  PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2
XO4 IREF_DIV PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2
XO5 IREF_BUF PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2
XO6 IREF_REG PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2

* start-up
* MSD is a weak pull-up on S, on only with EN = 1
XMSD S ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
* MSN pulls S low once NB carries the core current
XMSN S NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
* MSK kicks PB low while S is high
XMSK PB S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
* S held low while disabled
XMSO S ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* enable switches
XMPD PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMND NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15

* wire loads until drawn
CW1 IREF_DCO VSS 5f
CW2 IREF_BP VSS 5f
CW3 IREF_PD VSS 5f
CW4 IREF_DIV VSS 5f
CW5 IREF_BUF VSS 5f
CW6 IREF_REG VSS 5f
.ends hawtc_bias
