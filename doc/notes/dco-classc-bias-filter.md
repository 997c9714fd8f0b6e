# DCO core: the class-C bias's filter bypass dropped 11 mV at 1 V

**Failure.** The class-C gate bias vbc came from the replica through an ideal
1 ohm and only 0.9 pF to VSS, so the bias block's noise reached the pair's gates
with a pole near 7.6 MHz. Its replacement, 330 k of res_xhigh_po against 5 pF
(a corner near 100 kHz), was first bypassed through the start-up hold by a
2 / 0.15 um nfet. At the end of the hold vbc sat 11 mV below the replica's node
(start-up deck from EN, tt), and the rest settled through the filter's 1.6 us.

**Cause.** vbc sits near 1 V. With its gate at VDD the nfet had about 0.8 V of
gate-source voltage against a threshold raised by the body effect, so it barely
conducted.

**Fix.** The bypass and the one-shot's pass paths are 4 / 0.15 um nfet_01v8_lvt
switches. At the end of the hold vbc is within 0.9 mV of the replica's node at tt.
After each CLASSB edge the one-shot bypasses the filter for about 0.6 us (tt): one
series pair passes while CLASSB = 1 and its delayed copy is 0, the other while
CLASSB = 0 and the copy is 1.

## Replica

The replica was one finger of the pair (6 um) at IREF_BP's 15 uA, 2.5 uA/um,
where the pair runs at 20 uA/um of mean current in class-C at tail code 40 (3.8 mA
over 2 x 96 um, tt). The replica is now 0.75 um wide, at the pair's density. Over
a resistor cut from 20 to 8.5 um, a DC check at 15 uA gave vbc at 1.012, 1.050 and
0.965 V at tt, ss_hot and ff_cold, against 1.021, 1.072 and 0.961 V for the old
one. The resistor was then cut to 1 um for the crest margin at ss_hot (note on the
crest margin).
