# Peak detector: the amplitude target follows the supply

**Failure.** At fast transistors, 1.89 V and 125 C (resistors and capacitors low,
crossing ff_hot_hv) the detector tripped 16.3 % above its 0.90 V target at AT = 8
(detectors part alone, nominal devices), and pdmm there gave no trip in 16 of 30
samples, since the search ends 16 % above the target. The supply alone moved the
trip by about 8 points at fixed process and temperature:

| transistors, temperature, passives | 1.71 V | 1.80 V | 1.89 V |
|---|---|---|---|
| typical, 27 C, typical | | -0.6 | |
| fast, 125 C, low | +7.5 | | +16.2 |

(trip deck at AT = 8 alone, one code a run, which reads about 0.2 points lower than
the bench's three-code run at tt.)

**Cause.** The reference ladder hung from VDD, with 16 to 29 % of its tap current
taken from IREF_PD through a mirror (XMV) into its bias tap. The first part scaled
with the supply, the second with IREF_PD times a res_high_po, which rises 38 % from
27 to 125 C at tt and falls with the resistor corner. The two cancelled only where
low supply comes with heat and high resistors and high supply with cold and low
resistors, as at the sign-off corners. The crossings took the other pairings:
-11.2 % at ss_cold, +7.6 % at ff_hot_lv, +9.2 % at ss_rc_low.

The followers need a target with a small slope of their own. With the ladder held
at a fixed offset by an ideal source (a scratch copy), the trip moves by about
+0.035 % a kelvin, since the followers' sink current (IREF_PD) and their
peak-charging correction both grow with temperature, and by -1.5 to +2.4 points
between high and low resistors and capacitors, through the sink current against the
hold capacitor.

**Fix.** The ladder's current is now a copy of a current-mode bandgap inside the
block: two pnp of 1 and 24 units, an lvt ota that holds their emitters equal, R1
for the ptat part and R2 across each emitter for the ctat part, every resistor
res_high_po 0.7 um wide like the ladder. The taps are a resistor ratio times a
voltage that holds over the supply, and the ptat share sets a slope of about -0.03
% a kelvin to meet the followers'. The ladder still hangs from VDD and its current
is sunk at VB, so VB and the comparator's inputs keep their place under the
supply. The followers' sinks stay on IREF_PD, and the ota's tail takes it too.

Two first tries failed on the way. NMOS followers between the pmos sources and the
pnp (a beta multiplier with pnp) left the follower on the pmos diode's side 0.08 V
of drain at ss, 1.71 V and -40 C, so the current doubled with the supply there; the
sources now drive the emitters and the ota drives their gate. With R2A equal to
R2B, pdmm sample 15 at tt settled with both pnp off (EA 0.50 V, a target of 0.15 V
in place of 0.34 V): with both pnp off the two nodes are equal and the ota's offset
decides. R2A is now 5 % longer, so EA sits above EB there and the ota raises the
current until the pnp conduct.

**Now.** Trip at AT = 8, detectors part alone, nominal devices: -0.24, -2.33 and
+0.85 % at tt, ss_hot and ff_cold; -2.01, +1.22, +1.71, -2.10 and +1.77 % at
ss_cold, ff_hot_lv, ff_hot_hv, ff_rc_high and ss_rc_low (the other crossings in the
note on the crossings). The tap offset moves 0.00 to 0.26 % between 1.80 V and the
corner's supply (`pd_supply_term_pct`, 4.3 to 5.0 % before). pdmm at tt, 30
samples: mean -1.01 %, sigma 1.42 %, 3 sigma -5.28 to +3.26 % (mean -1.08 %, sigma
2.21 % before), since the target no longer takes IREF_PD's 9 % spread. The
reference settles within 1 % of its end 0.84 us after EN at the worst of tt,
ss_hot, ss_cold and ff_hot_hv, inside BIAS. The detector draws 0.091 mW at tt in
place of 0.060. Rows detector_target (trip within 3 %) and detector_supply (tap
offset within 1 %) judge the repair at every corner of `signoff/hawtc.toml` and of
the crossings' configuration. Where class-C reaches the target, the amplitude at the
logic's final code ends within 2.2 % of 0.90 V at every corner and crossing that
`blocks` runs through, and within 8.2 % with pdmm's 3 sigma at the same crossing
(note on the crossings).
