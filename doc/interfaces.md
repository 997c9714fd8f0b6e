# HAWTC block interfaces

Every block, bench and the logic share these conventions: the ports' levels,
polarities and loads, and the tank's capacitance budget that the banks and the core
are sized against.

## Levels and polarities

| signal | level | meaning |
|---|---|---|
| VDD, VSS | corner supply ({vdd} in every deck: 1.8 V, 1.71 V, 1.89 V), 0 V | |
| REF | CMOS 0 to VDD, 100 MHz, from the benches' reference driver (50 ohm into two kit inverters, about 30 ps edges) | rising edge: logic clock, BBPD and peak-detector decision |
| codes CC, CF, CP, TAIL, AT, CLASSB, EN, RSTN | CMOS 0 to VDD from the logic (d_cosim outputs through dac_bridge, 50 ps edges) | |
| CC[5:0] | binary, bit i weighs 2^i | a bit at 1 adds capacitance: frequency falls |
| CF[63:0] | thermometer (CF[k] on for k < n) | a unit at 1 adds capacitance: frequency falls |
| CP[31:0] | thermometer, 16 units on at the centre | a unit at 1 adds capacitance: frequency falls |
| TAIL[5:0] | binary, LSB about 100 uA | more code, more tail current |
| CLASSB | 1: class-B (gates at the tank common mode), 0: class-C | |
| EN | 1: bias and tank regulator on | |
| RSTN | 0: divide-by-16 held in reset; released on a REF rising edge | |
| PD | CMOS, retimed on REF's falling edge, valid for the next rising edge | 1: FB early (DCO fast) |
| AHI | CMOS, retimed on REF's falling edge | 1: tank amplitude above the AT target |
| FB, FBB | CMOS 100 MHz from the divide-by-16, into the BBPD only | |
| FBL | CMOS 100 MHz from the divide-by-16, in phase with FB, into the logic (its FB counter's clock pins and wire, about 35 fF) | |
| D2, D2B | CMOS 1.6 GHz from the CML divide-by-2 | |
| CK, CKB | CMOS 3.2 GHz into 100 fF each (the serializer's clock input and wire, in every deck) | |
| TP, TN | tank nodes, common mode VCT = 1.3 V, class-C amplitude 0.90 V differential peak at AT = 8 | |

Bus ports are written bit by bit, most significant first: `CC[5] CC[4] ... CC[0]`.

## Bias

`hawtc_bias` sources each IREF_* (15 uA nominal, 10 to 20 uA at the sign-off corners) from a
PMOS mirror into a diode-connected NMOS that sits in the receiving block. A block's
own bench feeds its IREF port from an ideal 15 uA source from VDD, and the block
works from 10 to 20 uA.

## DCO core

`hawtc_dco_core` has its ports in this order:
`TP TN VCT VDD VSS TAIL[5] TAIL[4] TAIL[3] TAIL[2] TAIL[1] TAIL[0] CLASSB EN IREF_DCO IREF_BP`.

| port | direction | meaning |
|---|---|---|
| TP, TN | inout | tank nodes, the pair's drains and the coupling capacitors |
| VCT | in | tank common mode from the tank regulator; the class-B gate bias |
| VDD, VSS | supply | |
| TAIL[5:0] | in | tail DAC code, binary |
| CLASSB | in | 1: gates at VCT (class-B), 0: gates at the replica's bias (class-C) |
| EN | in | 1: core on; its rising edge starts the precharge of the core's bias filters |
| IREF_DCO | in | reference current of the tail DAC, into a diode in the core |
| IREF_BP | in | reference current of the class-C gate bias replica |

After EN rises the core precharges the tail DAC's gate filter. The DAC carries no
current for the first 0.5 to 1.0 us, and the filter is released within 0.5 mV of
its final value 0.9 to 1.8 us after EN (ff_cold to ss_hot). The class-C bias filter
is bypassed until the same release and for about 0.6 us after each CLASSB edge.

## Wire loads (until a block is drawn)

Each leaf block carries 5 fF to VSS on each of its output ports that leave the
block (not on VDD, VSS, TP, TN). `hawtc_dco` carries 40 fF from each tank node to
VSS. A drawn block drops its wire loads.

## Tank budget (typical corner, class-C)

| quantity | value |
|---|---|
| coil | 1.5 nH differential, Q = 10 at 3.2 GHz (Rp = 302 ohm differential) |
| total tank capacitance at 3.2 GHz | 1.649 pF differential |
| coarse bank LSB | 10.6 fF differential (about 10 MHz at 3.2 GHz); 63 LSB = 0.67 pF |
| fine unit | 0.33 fF differential (320 kHz at 3.2 GHz), 64 units |
| proportional unit | 0.021 fF differential (20 kHz at 3.2 GHz), 32 units |
| aim | 3.2 GHz at CC = 31, CF = 32, CP = 16, tt, class-C, with the loop's loads on the tank |

A frequency change is df = -f dC / (2 C); a capacitance from one tank node to VSS
counts half in the differential capacitance.

## Logic ports and registers

`hawtc_ctrl` runs on REF's rising edge. PD and AHI arrive retimed on REF's falling
edge and are taken at the next rising edge. FB clocks one counter, `hawtc_fbcnt`: a
10-bit register held in Gray code, so FB clocks 10 flip-flops and each FB edge moves
one bit. Its count is captured on REF's falling edge through two flops and read by
the band count, the slip test, the lock window's edge count, the lead of FB in
ACQUIRE and the stopped-tank test. A count taken there sits half a period from the
FB edges of a locked loop, so a window of 256 cycles reads 256 and a window of M after
a restart reads M when the frequency is right.

Until the flow gives FB's net, the loop and trip decks load FB with one
sky130_fd_sc_hd__dfrtp_1 clock pin and 33 fF: the other nine clock pins at 1.79 fF
each (the cell's tt Liberty) and about 100 um of met1 wire at 0.172 fF/um.

| parameter | default | meaning |
|---|---|---|
| AT_MAX | 8 | highest AT the registers and the preset allow, set from the stress run |
| TAIL_MAX | 63 | highest tail code of the TAIL override and the P_TAIL preset |
| T_BIAS, T_CLASSB, T_CLASSC | 200, 200, 200 | BIAS, class-B start and class-C gate-bias times in REF cycles, set from the measured start-up at every corner |

| port | direction | width | meaning |
|---|---|---|---|
| REF | in | 1 | 100 MHz logic clock |
| ARSTN | in | 1 | 0: reset; the presets show on the outputs at once and load at every REF edge |
| PD, AHI, FB | in | 1 each | detector sign, amplitude above target, divided clock |
| ADDR, WDATA, WE | in | 4, 16, 1 | register write at the REF edge, from the second edge after ARSTN rises |
| RDATA | out | 16 | combinational read of ADDR |
| P_EN | in | 1 | EN register preset |
| P_MODE | in | 2 | MODE register preset |
| P_LOOP | in | 1 | 1: start in the closed loop from the presets, 0: cold start from RESET |
| P_CC, P_CFI, P_CFF, P_TAIL, P_CLASSB, P_AT | in | 6, 6, 12, 6, 1, 4 | codes in reset; integrator P_CFI + P_CFF / 4096 |
| P_OVR_GEAR, P_GEAR, P_KP | in | 1, 2, 5 | gear override, gear (0 high, 1 low, 2 step), Kp |
| CC, CF, CP, TAIL, CLASSB, AT | out | 6, 64, 32, 6, 1, 4 | codes to the DCO and the peak detector |
| RSTN | out | 1 | divide-by-16 reset, one flop, released on a REF edge |
| EN | out | 1 | bias and tank regulator on; 0 in RESET |
| LOCK, FALLBACK | out | 1 each | lock declared, class-C given up for class-B |

With P_LOOP = 1 the sequencer starts in ACQUIRE (P_GEAR 0 or 3) or LOCKED (P_GEAR 1
or 2), RSTN rises on the first REF edge after ARSTN, and the filter acts on PD from
the edge after that. A cold start ties P_LOOP = 0, P_MODE = 0, P_EN = 1, P_CFI = 32,
P_CFF = 0, P_OVR_GEAR = 0 and P_AT to the target.

`hawtc_cosim` wraps it for d_cosim with the bus tied off, P_EN = 1, P_LOOP = 1,
P_OVR_GEAR = 1, and MODE force class-B or force class-C by P_CLASSB when P_CLOSED = 1,
open loop when 0. The d_cosim instance lists each vector from its highest bit down.

| in_vec | signal | out_vec | signal |
|---|---|---|---|
| 0 | REF | 0..5 | CC[0..5] |
| 1 | ARSTN | 6..69 | CF[0..63] |
| 2 | PD | 70..101 | CP[0..31] |
| 3 | AHI | 102..107 | TAIL[0..5] |
| 4 | FB | 108 | CLASSB |
| 5..10 | P_CC[0..5] | 109..112 | AT[0..3] |
| 11..16 | P_CFI[0..5] | 113 | RSTN |
| 17..28 | P_CFF[0..11] | 114 | EN |
| 29..34 | P_TAIL[0..5] | 115 | LOCK |
| 35 | P_CLASSB | 116 | FALLBACK |
| 36..39 | P_AT[0..3] | | |
| 40..41 | P_GEAR[0..1] | | |
| 42..46 | P_KP[0..4] | | |
| 47 | P_CLOSED | | |

### Registers

The register map is in the datasheet, section Registers.

### Sequence

The sequencer's state reads in STATUS[3:0]. Times are counts of REF cycles.

| state | code | what it does | time |
|---|---|---|---|
| RESET | 0 | EN = 0, class-B, tail code 32, CC 32 | 1 |
| BIAS | 1 | EN = 1, divider held | T_BIAS (200) |
| CLASSB | 2 | class-B start at tail code 32 | T_CLASSB (200) |
| BAND | 3 | 6 binary decisions on CC at 32 fine units, a seventh at 48 | 7 x 135 |
| CLASSC | 4 | CLASSB = 0, AT = 0, then the majority of 8 AHI samples | T_CLASSC + 8 (208) |
| AMP | 5 | tail steps on the majority of 8 AHI samples | at most 32 x 15 |
| BANDCHK | 6 | 3 binary decisions over the band less 3 to the band plus 4, all at 48 fine units | 3 x 135 |
| ACQUIRE | 7 | divider restarted, integrator at 32.0, high gear | to lock |
| LOCKED | 8 | low gear after the next PD sign change | |

A band decision holds the divider for 3 cycles with the new codes, releases it, and
counts the FB edges between the falling edges of REF half a cycle and M + 0.5 cycles
after the release, M = 128. The first FB rise comes about one REF period after the
release, so a DCO on target makes M edges. More than M means FB is fast and the band
goes up, and a tie goes up when PD was 1 at the M-th edge. Class-C that does not
start, or whose amplitude control ends at tail code 63 still below target, sets
FALLBACK and returns to class-B at tail code 32 for T_CLASSB cycles. MODE force class-C
never falls back, and force class-B skips class-C.

A tank that has stopped gives FB no edges. A band decision that counts fewer than
M / 2 edges, or fewer than 64 edges over 128 cycles while the loop runs in ACQUIRE or
LOCKED (counted whatever LOLMASK and RELOCK_EN say), sets FALLBACK and restarts the
tank in class-B at tail code 32: T_CLASSB cycles of class-B start, then the band check
around the class-B band, or a new search when none was found yet. MODE force class-C
restarts the whole sequence from RESET instead, without FALLBACK.

ACQUIRE is entered only from BANDCHK, and the check's base is the class-B band, the
present band after a loss of lock, or one band toward the rail when RELOCK_EN is
set and the integrator's integer part sits at 0 or 63. In LOCKED that step comes at
once. In ACQUIRE it comes after 256 cycles at the rail once FB has slipped a cycle
toward it, or after 512 cycles there without a slip.

In ACQUIRE `hawtc_lock` keeps the lead of FB over REF from its FB count, starting at
the first FB edge after the divider's restart. While FB is more than half a cycle
ahead or behind, the filter takes its sign from the lead instead of PD, since PD has
wrapped. A loop beyond the fine bank's reach then holds its integrator at the rail
the count points to rather than slipping cycles around it.

Lock is declared at the end of a LOCKWIN window in which abs(sum PD) <= LOCKWIN / 8
and the integer part ends within 2 of where it began. Once declared, loss of lock in
LOCKED comes from FB edges over 256 cycles other than 256, abs(sum PD) >= 384 over 512
cycles, or the integer part at a rail, unless LOLMASK is set or a gear shift came less
than one window before. EN = 0 holds the sequencer in RESET, and MODE 3 freezes the
sequencer and the filter with every code held.
