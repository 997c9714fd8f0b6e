# HAWTC: a 3.2 GHz transmit-clock PLL on SKY130

HAWTC is the transmit clock of the 6.4 Gb/s half-rate serializer of a SKY130 link
chip: a bang-bang digital PLL around an NMOS class-C LC DCO with digital amplitude
control, a class-B start and a class-B fallback. It multiplies a 100 MHz reference
by N = 32 to 3.2 GHz and drives the serializer's clock pair, from 1.8 V +-5 %, over
-40 to 125 C; at slow transistors, 1.71 V and -40 C it does not lock (listed in
`signoff/pending`). The analog blocks are hand-written SPICE subcircuits on the SKY130 kit
(`circuits/`), the logic is synthesisable SystemVerilog (`rtl/`) cosimulated in
ngspice through d_cosim and Verilator, and the benches are plain ngspice decks driven
by one Python script (`benches/hawtc_bench.py`).

```
 REF 100 MHz ─┬────────────────────────────────────────────┐
              ▼                                            ▼
        ┌──────────┐ PD   ┌──────────────────────┐   ┌──────────┐
   FB ─►│  bbpd    ├─────►│ logic on REF: filter │◄──┤ peakdet  │◄─ TP/TN
        │StrongARM │      │ (two gears, sigma-   │AHI└──────────┘
        └──────────┘      │ delta), registers    │
   ┌────────┐ D2 ┌──────┐ └─┬──────────────────┬─┘
FB◄┤ div16  │◄───┤ div2 │   │CC CF CP TAIL     │ EN RSTN
   │TSPC+st.│    │ CML  │   │CLASSB AT         ▼
   └───▲────┘    └──▲───┘   ▼                 bias ─► IREF_* to every block
      RSTN          │TP/TN ┌──────────────────────────────────┐
                    └──────┤ DCO: core + coarse + fine + prop │◄── VCT ◄── tankreg (1.3 V)
                           │ banks; coil (pi, Q = 10) to VCT  ├──► clkbuf ─► CK/CKB 3.2 GHz
                           └──────────────────────────────────┘
```

## Results

First-cut transistors: the coarse and fine banks are drawn and every deck that holds
them simulates their extracted netlists; the other blocks are schematics with
junction areas and estimated wire loads. The datasheet (`doc/datasheet.md`) tables
every row at every corner with its run. The `blocks` and `loop` rows here come from
the clean-clone CI run of a5496e6 (2026-12-25, `.ci/run`); the other rows name their
runs. Rows marked (model) come from the model fitted to the
block simulations of that run at that corner, and its noise figures are estimates
from device noise. What is not met or not yet measured is on `signoff/pending`.

| figure (row, limit) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lowest and highest frequency (range_low, range_high: at most 3.12, at least 3.28 GHz) | 2.893, 3.483 | 2.726, 3.329 | 3.077, 3.650 |
| least band overlap (band_overlap: at least 30 %) | 54.8 | 45.5 | 63.4 |
| fine step over the bands serving 3.12 to 3.28 GHz (fine_step_low, fine_step_high: 200 to 400 kHz) | 301.5 to 352.7 | 299.2 to 350.3 | 304.8 to 359.3 |
| device stress at the top amplitude (device_stress: at most 1.95 V) | 1.862 | 1.785 | 1.931 |
| class-C crest margin (classc_crest_margin: at least 0 V) | +0.206 | +0.065 | +0.349 |
| class-B's phase noise less class-C's (classc_noise: at least 0 dB) | +0.23 | +0.29 | -1.80, not met |
| serializer clock duty error (clock_duty: at most 5 %) | 0.79 | 0.73 | 1.08 |
| amplitude at the logic's final tail code (amplitude: within 10 %) | -0.42 | -0.54 | +2.11 |
| detector trip at AT = 8, nominal devices (detector_target, the project's: within 3 %) | -0.24 | -2.33 | +0.85 |
| detector offset, 30 mismatch samples at tt, `pdmm` of 2026-12-25 on 689dcf6 (detector_offset: 3 sigma within 10 %) | mean -1.01 %, 3 sigma -5.28 to +3.26 % | | |
| EN to the class-B amplitude at 90 %, on transistors (reported) | 2.01 us | 2.01 | 2.00 |
| cold-start lock, model (lock_time: at most 40 us) | 26.48 | 26.48 | 23.77 |
| low-gear bandwidth, model (bandwidth: 1 to 3 MHz) | 2.12 | 1.67 | 2.19 |
| jitter, model from device noise (jitter: at most 2.5 ps) | 0.31 | 0.32 | 0.32 |
| reference or limit-cycle spur, model (ref_spur: at most -45 dBc, stretch) | -47.2 | -48.4 | -48.8 |
| oscillator FoM (fom: at least 185 dBc/Hz, stretch) | 183.4, not met | 183.2, not met | 181.8, not met |
| transistor loop locked (lock_typical, lock) | yes | yes | yes |
| detector trip, the static phase offset (reported) | -3.99 ps | -4.92 ps | -6.60 ps |
| loop power, analog on transistors at the preset tail code 40 and the flow's 7.65 mW for the logic (power: at most 26 mW, tt) | 22.20 | | |
| the same at the cold start's final tail code 42, the step from `blocks` (goal power_at_final_tail_mw: at most 26 mW) | 22.56 | | |
| model against transistors on the 20 ps step (step_slew, step_settle: within 20 %), the loop bench's transistor run | 6.2 %, 15.4 % | 2.5 %, 8.3 % | 0.34 %, 0 % |
| logic bench, failing cases of 23, CI run of ffdc89e (logic: none) | 0 | | |
| routed logic, worst setup and hold slack at the slow and fast Liberty, `flow/run.py` on 3ed0703 (flow_setup, flow_hold: at least 0) | setup -11.78 and -1.73 ns, not met; hold +0.38 and +0.11 ns | | |
| routed logic's DRC, antenna, slew, capacitance and fanout violations (flow_violations: none) | 0 | | |
| proportional unit at 3.2 GHz, `prop_step` (prop_unit, the project's: 17.3 to 38.8 kHz) | 28.61 | 28.72 | 28.44 |
| wrong detector decisions at 15 and 30 ps, `bbpd_sign` (bbpd_decisions, the project's: none) | 0 | 0 | 0 |

Plots (`make plots`): `doc/plots/lock_transient_tt.png` (the 40-cycle transistor loop
at tt, `make loop` on a clean clone of ffdc89e, 2026-12-24), `doc/plots/logic_layout.png`
(the routed logic, drawn by `flow/run.py --write-power`), `doc/plots/tuning_tt.png` (every coarse band with its fine range at tt) and
`doc/plots/phase_noise_ff_cold.png` (phase noise by source at ff_cold), the last two
drawn by the functions of `doc/plots/make_plots.py` from the folders of the tt and
ff_cold `blocks` runs named above.

## Commands

Two commands do all set-up on a fresh machine (they install the Python packages of
`requirements.txt` by name; the EDA tools come with the machine):

    make loop     # the transistor loop at tt for 40 cycles, with the 20 ps step
    make test     # pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending

Also: `make loop-behav` (the same loop on the behavioural views, about 10 minutes),
`make loop-trip-cases` (behavioural lock runs at tt with the detector's trip forced
to 0 and +-0.5 ps and REF moved over one step-gear move, about 35 minutes),
`make blocks`
(the blocks bench at tt), `make flow` (the logic through the OpenROAD flow, about 12
minutes on 4 cores), `make plots` (the PNGs in `doc/plots/` from the last
`make loop` and `make blocks`), `CORNER=ss_hot make loop` for another corner.

## Sign-off

The project needs `signoff`, the machine's sign-off command: `signoff/hawtc.toml`
includes the specification's locked table (`signoff/hawtc.limits.toml`, an unchanged
copy) and names the leaf blocks and the benches: `blocks` and `loop` (commands of
`benches/hawtc_bench.py`), `pdmm` (the peak detector's trip over 30 mismatch samples)
`logic` (the cocotb bench of the RTL against the model, `tb/run_logic.py`), `flow`
(the logic through the kit's stock OpenROAD flow, `flow/run.py`), `prop_step` (the
proportional bank's unit, small signal) and `bbpd_sign` (the detector's decisions on
real edges), and three planted faults (`tests/faults/`): an off-by-one in the logic's
cycle-slip count, the proportional unit sized twice and the detector's FB inputs
swapped. The coarse and fine banks are drawn by
`layout/hawtc_dco_coarse.py` and `layout/hawtc_dco_fine.py` (`make layout`, which
also extracts them with `signoff extract` and merges their parallel devices for
simulation), which `make blocks`, `make loop` and every deck of `signoff/hawtc.toml`
simulate. `signoff/hawtc_dco_coarse.toml` and `signoff/hawtc_dco_fine.toml`
judge each drawn bank alone: DRC in the kit's KLayout deck and Magic's full rules,
LVS with netgen, and its capacitance step (`benches/coarse_step.sp`, small signal at
3.2 GHz; `benches/fine_step.sp`, on a test tank), with the coarse bank's planted layout
fault. Every make target that simulates builds the layout and extraction first, and
outside signoff a bench that lacks a drawn bank's extracted netlist stops with a
message naming `make layout` (`--schematic-banks` simulates the schematics instead);
each bench prints the netlist that each drawn bank used.
Only a run whose last line is SIGNOFF PASS is signed off. Until then `signoff run`
ends SIGNOFF OPEN at best, and `signoff/pending` lists, a row each with its reason,
every row not yet met or measured and every part of the specification not built yet.

## Folders

| folder | what |
|---|---|
| `circuits/` | the twelve leaf blocks, one `.subckt` a file, and the levels above (`hawtc_dco.sp`, `hawtc_pll.sp`), which decks include and which are not cells; `circuits/behavioural/` the behavioural view of each leaf |
| `layout/` | the banks' klayout.db scripts, the netlist merge and the PNG renderer |
| `benches/` | deck templates and `hawtc_bench.py`, the one script behind the `blocks` and `loop` benches (its code in `benches/hawtcbench/`) |
| `rtl/` | the logic: loop filter, registers, control top, cosimulation wrapper, and the d_cosim build (`rtl/cosim.mk`) |
| `tb/` | the logic's benches: SystemVerilog benches of single blocks, and the cocotb bench of `hawtc_ctrl` against the model (`run_logic.py`, its cases in `logic_cases.py`, the cold start the `blocks` bench uses in `cold_start.py`) |
| `model/` | the model: the band table and fits read from a `blocks` run (`fit.py`), the loop at the reference rate (`loop.py`), its linearised form, phase noise and jitter (`linear.py`, `figures.py`) |
| `tests/` | pytest: bench plumbing, the loop bench's measurements, the model, the noise and amplitude-sweep measurements, the describing function, the pdmm deck, the logic bench, lint and synthesis; `tests/cases/` holds the inputs the project writes, `tests/faults/` the planted bugs |
| `flow/` | the logic's OpenROAD flow: its settings, constraints, script and the power estimate it writes |
| `signoff/` | sign-off configuration, the locked table's copy, the pending list |
| `doc/` | `datasheet.md` (every row at every corner with its run), `interfaces.md` (levels, polarities, tank budget, registers), `design_review.rst` (the review table), `notes/` (each design failure with its cause and fix), `plots/` (PNGs and their generator) |
