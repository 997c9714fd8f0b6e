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

@RESULTS@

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
