# HAWTC block interfaces

The conventions that every block, bench and the logic share. The plan (HAWTC
architecture, section "Blocks and ports") fixes the ports; this page fixes their
levels, polarities and loads, and the tank's capacitance budget that the banks and
the core are sized against.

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
| FB, FBB | CMOS 100 MHz from the divide-by-16 | |
| D2, D2B | CMOS 1.6 GHz from the CML divide-by-2 | |
| CK, CKB | CMOS 3.2 GHz into 100 fF each (the serializer's clock input and wire, in every deck) | |
| TP, TN | tank nodes, common mode VCT = 1.3 V, class-C amplitude 0.90 V differential peak at AT = 8 | |

Bus ports are written bit by bit, most significant first: `CC[5] CC[4] ... CC[0]`.

## Bias

`hawtc_bias` sources each IREF_* (15 uA nominal, 10 to 20 uA over corners) from a
PMOS mirror into a diode-connected NMOS that sits in the receiving block. A block's
own bench feeds its IREF port from an ideal 15 uA source from VDD, and the block
works from 10 to 20 uA.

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
