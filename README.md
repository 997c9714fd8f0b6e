# HAWTC: a 3.2 GHz transmit-clock PLL on SKY130

HAWTC is the transmit clock of the 6.4 Gb/s half-rate serializer of a SKY130 link
chip: a bang-bang digital PLL around an NMOS class-C LC DCO with digital amplitude
control, a class-B start and a class-B fallback. It multiplies a 100 MHz reference
by N = 32 to 3.2 GHz and drives the serializer's clock pair, from 1.8 V +-5 %, over
-40 to 125 C. The analog blocks are hand-written SPICE subcircuits on the SKY130 kit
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

First-cut transistors, schematics (no layout yet). Blocks: `python3 benches/hawtc_bench.py
blocks --corner C` (the `blocks` bench), runs of 2026-12-22 at each corner. Loop: the
`loop` bench (`python3 benches/hawtc_bench.py loop --corner C`), runs of 2026-12-22 at
each corner: the 17-cycle lock run from the trimmed presets, REF placed at the
detector's trip. `make loop` runs the same loop for 40 cycles with the 20 ps step at
cycle 12 (`--full`), recorded at tt. What is not met or not yet measured is on
`signoff/pending`.

| row (limit) | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| lowest frequency, fmin_ghz (<= 3.12 GHz) | 2.901 | 2.724 | 3.099 | blocks |
| highest frequency, fmax_ghz (>= 3.28 GHz) | 3.596 | 3.416 | 3.795 | blocks |
| band overlap, least of 63 (>= 30 %) | 49.1 | 38.9 | 57.3 | blocks |
| fine step over the bands serving 3.12 to 3.28 GHz (200 to 400 kHz) | 299.6 to 350.5 | 295.9 to 348.5 | 301.2 to 354.5 | blocks |
| device stress, stress_v (<= 1.95 V) | 1.825 | 1.739 | 1.916 | blocks |
| serializer clock duty error (<= 5 %) | 0.79 | 0.74 | 1.07 | blocks |
| proportional unit (design review R2: about 20 kHz) | 24.3 kHz | 19.6 kHz | 31.8 kHz | blocks, tail code 40 |
| class-B minus class-C frequency (R5) | -0.25 MHz | -0.14 MHz | -0.88 MHz | blocks |
| divider restart latency, ideal tank drive (within 0.4 ns, R3) | -0.052 ns | +0.056 ns | -0.142 ns | blocks |
| AHI settled before the logic's edge (R9) | 4.75 ns | 4.68 ns | 4.81 ns | blocks |
| class-C amplitude at tail code 40 | 0.895 V | 0.774 V | 1.045 V | blocks |
| transistor loop locked, lock_typical and lock (locked = 1) | 1: PD runs of 3 at most, sum 0 | 1: runs of 4, sum 2 | 1: runs of 3, sum 0 | loop |
| detector trip, the static phase offset (FB - REF) | -2.83 ps | -1.10 ps | -4.97 ps | loop |
| mean and peak of FB - REF - trip over the last 12 cycles (within 1 ps and 2D + u + 0.5 ps) | -0.39 ps, 2.74 ps (band 4.07) | -0.02 ps, 2.78 ps (band 3.82) | -0.35 ps, 2.81 ps (band 4.11) | loop |
| step gear's phase move D, fine unit u, a REF cycle | 1.23 ps, 1.12 ps | 1.14 ps, 1.04 ps | 1.30 ps, 1.01 ps | loop |
| loop power with the logic's 2.0 mW budget (<= 26 mW, tt) | 16.17 mW (analog 14.17) | 15.38 mW | 17.32 mW | loop |
| free-running error before the loop closes (within 30 kHz) | -6.5 kHz | -7.7 kHz | -1.3 kHz | loop |
| divider restart latency in the loop (REF edge to FB's first rise) | 10.117 ns | 10.205 ns | 10.039 ns | loop |
| 20 ps step on transistors: slew, settling into the lock band | 1.19 ps a cycle, 15 cycles; locked before and after the step | | | `make loop`, tt |
| amplitude, detector offset, bandwidth, lock time, jitter, model-to-transistor step, logic, flow | not yet measured | | | `signoff/pending` |

Plots (`make plots`): `doc/plots/lock_transient_tt.png`, the 40-cycle transistor loop
at tt (`make loop`, run of 2026-12-22: phase error with the trip and the lock band, PD,
CP and CF units against REF cycle), and `doc/plots/tuning_tt.png`, every coarse band
with its fine range at tt (blocks bench, run of 2026-12-22).

Block power at tt (blocks bench, run of 2026-12-22): DCO core, tank regulator and bias terminations
7.36 mW, serializer buffer into 2 x 100 fF 4.85 mW, dividers 1.64 mW, peak detector
0.08 mW, BBPD 0.01 mW, bias 0.19 mW.

## Commands

Two commands do all set-up on a fresh machine (they install the Python packages of
`requirements.txt` by name; the EDA tools come with the machine):

    make loop     # the transistor loop at tt for 40 cycles, with the 20 ps step
    make test     # pytest, then `signoff run signoff/hawtc.toml`, then prints signoff/pending

Also: `make loop-behav` (the same loop on the behavioural views, fast; listed on
`signoff/pending` while its detector view misses REF's real edge), `make blocks`
(the blocks bench at tt), `make plots` (the PNGs in `doc/plots/` from the last
`make loop` and `make blocks`), `CORNER=ss_hot make loop` for another corner.

## Sign-off

The project needs `signoff`, the machine's sign-off command: `signoff/hawtc.toml`
includes the specification's locked table (`signoff/hawtc.limits.toml`, an unchanged
copy) and names the leaf blocks and the two command benches, `blocks` and `loop`.
Only a run whose last line is SIGNOFF PASS is signed off. Until then `signoff run`
ends SIGNOFF OPEN at best, and `signoff/pending` lists, a row each with its reason,
every row not yet met or measured and every part of the specification not built yet.

## Folders

| folder | what |
|---|---|
| `circuits/` | the twelve leaf blocks, one `.subckt` a file, and the levels above (`hawtc_dco.sp`, `hawtc_pll.sp`), which decks include and which are not cells; `circuits/behavioural/` the behavioural view of each leaf |
| `benches/` | deck templates and `hawtc_bench.py`, the one script behind the `blocks` and `loop` benches (its code in `benches/hawtcbench/`) |
| `rtl/` | the logic: loop filter, registers, control top, cosimulation wrapper, and the d_cosim build (`rtl/cosim.mk`) |
| `tb/` | the logic's own bench |
| `model/` | the time-domain model (comes with the next piece of work) |
| `tests/` | pytest: bench plumbing, the loop bench's measurements, the logic's bench, lint and synthesis |
| `signoff/` | sign-off configuration, the locked table's copy, the pending list |
| `doc/` | `interfaces.md` (levels, polarities, tank budget), `design_review.rst` (the review table), `notes/` (each design failure with its cause and fix), `plots/` (PNGs and their generator) |
