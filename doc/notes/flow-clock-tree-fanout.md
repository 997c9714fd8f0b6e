# flow: a clock tree buffer over the fanout limit

**Failure.** In the first routed run (2026-12-24, the flow's files before 6fa2268)
`report_check_types -max_fanout` showed clkbuf_3_2__f_REF driving 17 leaf buffers
against the SDC's limit of 16. The tree builder's own clusters (size 10, diameter
50 um, 96 leaves) left 17 leaves under one branch of the H-tree. A trial with
clusters of 16 sinks (60 um) left four leaf buffers driving 17 pins each after the
tree was built.

**Fix.** `CTS_CLUSTER_SIZE = 14` and `CTS_CLUSTER_DIAMETER = 60` in
`flow/config.mk`: 88 leaves, no net over the limit after the tree and after routing
(fanout_violations 0 in the run of 2026-12-24 on 68c72fa).

In the same check, `sta::max_fanout_violation_count` called with two corners defined
and before any fanout report stopped openroad with signal 11 (in CheckFanouts).
`flow/timing.tcl` writes `report_check_types` first and counts after it, which runs.
