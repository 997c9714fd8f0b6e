# DCO core: the wider pair gives class-C only a small edge at tt

**Failure.** With the pair at 64 x 6 / 0.15 um a side, class-C gave 0.2396 V of
differential peak per mA at tail code 40 and class-B 0.2382 V/mA, an edge of
0.6 %, at the centre code set at tt. At ff_cold the edge was 4.5 % (0.2652
against 0.2539 V/mA). A pair device conducted over 136 deg in class-C and 141 deg
in class-B at tt, 126 and 143 deg at ff_cold, and the class-C tail sat at 0.356 V
at tt (dco.amp_sweep, run of the blocks bench). In a scratch deck without the
loop's loads, six times the pair (96 x 6 um) gave 3.8 % against 3.2 % for four
times, at 130 against 134 deg.

**Cause.** Class-B shares the pair and the tail capacitor, so its current also
flows in short pulses near the gate peaks. Class-C only gains where class-B's
drains go into triode at the gate peaks, which widens and flattens its pulses.
Below class-B's voltage limit that costs class-B little. At tail code 63 class-B
gave 1.41 V on 6.47 mA and class-C 1.43 V on 5.92 mA at tt.

**Fix.** None within this topology below the voltage limit. A wider pair narrows
both classes' pulses together and costs padding and gate resistor loss. The
design keeps four times the pair, and class-C's real margin is its headroom up
to the voltage limit.

**Now.** The 64 x 6 um pair was reverted to 16 x 6 um, since the reason given
above holds for any width. The criterion for class-C changed instead: its pair
stays in saturation at the gate crest at the top allowed amplitude, and its phase
noise at 1 MHz is no worse than class-B's at the same amplitude.
Pairs of 24 and 32 fingers a side were tried for that saturation at ss_hot and
reverted for their phase noise (note on the crest margin).
