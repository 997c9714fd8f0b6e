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
blocks --corner C` (the `blocks` bench), runs of 2026-12-21 at each corner; loop: `python3
benches/hawtc_bench.py loop --corner C` (the `loop` bench), runs of 2026-12-21. What is not
met or not yet measured is on `signoff/pending`.

| row (limit) | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| lowest frequency, fmin_ghz (<= 3.12 GHz) | 2.901 | 2.724 | 3.099 | blocks |
| highest frequency, fmax_ghz (>= 3.28 GHz) | 3.596 | 3.416 | 3.795 | blocks |
| band overlap, least of 63 (>= 30 %) | 49.1 | 39.0 | 57.3 | blocks |
| fine step over the bands serving 3.12 to 3.28 GHz (200 to 400 kHz) | 299.6 to 350.5 | 295.9 to 348.5 | 301.2 to 354.4 | blocks |
| device stress, stress_v (<= 1.95 V) | 1.825 | 1.739 | 1.916 | blocks |
| serializer clock duty error (<= 5 %) | 0.79 | 0.74 | 1.07 | blocks |
| proportional unit (plan: about 20 kHz, design review R2) | 24.3 kHz | 19.6 kHz | 31.8 kHz | blocks, tail code 40 at every corner |
| class-B minus class-C frequency (design review R5) | -0.25 MHz | -0.14 MHz | -0.88 MHz | blocks |
| divider restart latency, ideal tank drive (within 0.4 ns, R3) | -0.052 ns | +0.056 ns | -0.142 ns | blocks |
| AHI settled before the logic's edge (R9) | 4.76 ns | 4.68 ns | 4.82 ns | blocks |
| class-C amplitude at tail code 40 | 0.895 V | 0.774 V | 1.045 V | blocks |
| transistor loop locked, lock_typical / lock (locked = 1) | 0: limit cycle 2.7 ps off, phase error up to 4.50 ps (limit 3) | 0: 3.0 ps off, up to 3.91 ps | 0: up to 5.51 ps, never settles within 3 ps | loop |
| loop power with the logic's 2.0 mW budget (<= 26 mW, tt) | 16.17 mW (analog 14.17) | 15.39 mW | 17.33 mW | loop |
| 20 ps step: slew, settling (transistors) | 1.15 ps a cycle, 28 cycles | 1.15 ps a cycle, 26 cycles | 1.40 ps a cycle, never within 3 ps | loop |
| divider restart latency in the loop (REF edge to FB's first rise) | 10.187 ns | 10.293 ns | 10.095 ns | loop |
| amplitude, detector offset, bandwidth, lock time, jitter, model-to-transistor step, logic, flow | not yet measured | | | `signoff/pending` |

Plots (`make plots`): `docs/plots/lock_transient_tt.png`, the transistor loop at tt
(loop run of 2026-12-21 21:39: phase error, PD, CP and CF units against REF cycle), and
`docs/plots/tuning_tt.png`, every coarse band with its fine range at tt (DCO part of the
blocks bench, run of 2026-12-21).

Block power at tt (blocks bench): DCO core, tank regulator and bias terminations
7.36 mW, serializer buffer into 2 x 100 fF 4.85 mW, dividers 1.64 mW, peak detector
0.08 mW, BBPD 0.01 mW, bias 0.19 mW.

## Commands

Two commands do all set-up on a fresh machine (they install the Python packages of
`requirements.txt` by name; the EDA tools come with the machine):

    make loop     # the whole transistor loop at tt: presets, divider latency, lock, 20 ps step
    make test     # pytest, then `signoff run signoff/hawtc.toml`, then prints signoff/pending

Also: `make loop-behav` (the same loop on the behavioural views, fast), `make blocks`
(the blocks bench at tt), `make plots` (the PNGs in `docs/plots/` from the last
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
| `tests/` | pytest: bench plumbing, the logic's bench, lint and synthesis |
| `signoff/` | sign-off configuration, the locked table's copy, the pending list |
| `docs/` | `interfaces.md` (levels, polarities, tank budget), `review.md` (the review table), `notes/` (each design failure with its cause and fix), `plots/` (PNGs and their generator) |
