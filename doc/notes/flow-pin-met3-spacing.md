# flow: met3 spacing at the die's right edge

**Failure.** The first routed run of the logic (`make -f $FLOW_HOME/Makefile` with
`flow/config.mk`, 2026-12-24, on ffdc89e with the flow's files uncommitted) kept 13
violations through the detailed router's iterations 5 to 11, all Metal Spacing on
met3 between an input or output pin (WDATA, ADDR, RDATA, RSTN) and VDD at x = 355.0
to 355.2 um. The run was stopped there.

**Cause.** With the flow's default core margin of 1 um the core's last met4 stripe
lies at its right edge, and the met3 landing of its via stack to the met1 rails
(x = 353.4 to 355.0 um) ends closer to the met3 pins on that edge than the rule
allows.

**Fix.** `CORE_MARGIN = 3` in `flow/config.mk` moves the pins 3 um off the core. The
next run routed with no violation (5_route_drc.rpt empty after six iterations).
