# flow: the logic misses 100 MHz at the slow corner

**Failure.** Routed through the stock flow (`flow/run.py`), the logic misses setup
at REF's 100 MHz with the 5 % derate: -12.25 ns at the slow corner
(ss_100C_1v60) and -1.91 ns at the fast one (ff_n40C_1v95). Hold (+0.10 ns at the
fast corner), DRC, antennas, slew, capacitance and fanout are met. Figures from
`python3 flow/run.py --write-power` of 2026-12-24 on 68c72fa.

**Cause.** The logic itself, in the paths of the table (flow_setup_slow.rpt beside
the flow's reports):

| worst slack (ns) | slow | fast | typical Liberty |
|---|---|---|---|
| PD into cf_q, half a period | -12.25 | -1.91 | -4.96 |
| register to register, into u_bandcnt.cc | -9.34 | +0.48 | -2.24 |
| register to output, RDATA | -2.09 | +4.67 | +2.93 |

PD and AHI are retimed on REF's falling edge and taken at the next rising edge, so a
path from PD has half a period less its input delay, 4.2 ns at the slow corner
after the tree's latency. From PD the filter's next state runs through the
integrator's add or subtract and its clamp, the sigma-delta sum, the fine code with
the high gear's two units and its clamp, the override and band-count selects and
the thermometer decode into cf_q: 16.5 ns of logic at the slow corner. The register
paths run the same filter from the sequencer's state, and the band count compares
the FB count, which is captured on REF's falling edge too, so its consumers also
get half a period. At the typical Liberty the register paths take 13 ns; the slow
corner needs logic about twice as fast as this RTL allows. Sizing and buffering do
not close a gap of that size.

The slow and fast columns are the run's; the typical column times the same layout
and parasitics at the typical Liberty by hand. At the slow corner the tree's latency
is 1.6 to 1.9 ns.

**Attempts.**

1. The committed flow: setup repair on the worst 5 % of endpoints without last gasp
   after the floorplan, the tree and global routing. Figures above (the first routed
   run, with the tree's default clusters, read -12.18 and -1.91 ns).
2. The flow's default repair effort (all violating endpoints, TNS_END_PERCENT = 100,
   and last gasp after the tree). The floorplan's repair moved the worst slack from
   -17.72 to -14.28 ns within its first 100 iterations and held it there up to
   iteration 1150, about three minutes later, when the run was stopped. The
   committed settings reach -14.29 ns at that stage in 17 s.
3. Faster adders from the flow itself (SWAP_ARITH_OPERATORS = 1 with
   OPENROAD_HIERARCHICAL = 1 and no half and full adder map, the settings of the
   flow's own gcd): the floorplan's worst slack read -18.54 ns against -14.29 with
   the committed settings. Stopped at the floorplan and not taken.

**What the design holds now.** The pipeline is unchanged and row flow_setup stays on
the pending list with its figure: -11.78 ns at the slow corner and -1.73 ns at the
fast one since the filter's block mean (`python3 flow/run.py --write-power` of
2026-12-25 on 3ed0703). A fix belongs in the RTL: PD and AHI registered on
REF's rising edge before the filter, the filter's update split over two cycles, and
the band count compared from a registered binary count. Each of these moves the
loop's latency by a REF cycle, so the logic bench, the model and the loop bench
have to be rerun with it; none of it is done here.
