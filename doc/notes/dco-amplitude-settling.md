# DCO: class-C amplitude took 80 ns to settle after a tail code step

**Failure.** After a tail code step 32 -> 40 the class-C amplitude jumped from
0.70 V to 1.04 V within a few cycles and then relaxed to 0.90 V over about 80 ns
(time constant near 30 ns), the tail node drifting down 18 mV with it (scratch
DCO deck with ideal fine and proportional banks, tt). A dco.measure order that
read the centre 25 ns after a class and tail change gave 1.045 V against 0.89 V
(dco.measure, tt).

**Cause.** The tail DAC's gate line. A DAC unit whose series switch is open sits
in triode with its drain at VSS; when its switch closes it goes into saturation
and gives back part of its channel charge to the shared gate line (about 0.3 pC
for bit 3). The line was held only by the 6 / 0.5 um diode at 15 uA (about 5 k)
against 11 pF of DAC gates: it rose by tens of mV, the DAC overshot, and the line
recovered with 5 k x 11 pF = 55 ns. Two checks ruled out the other suspects:
removing the 8 pF pfet part of the tail capacitor, and cutting the gate bias
resistors from 12 k to 3.6 k, left the slow relaxation as it was.

**Fix.** A beta helper on the DAC's gate line: an lvt follower (16 / 0.15 um at
100 uA) drives vgt, the diode's drain drives the follower's gate, and a 2 pF MIM
on IREF_DCO compensates the helper loop. The same step then settled to within
1 % in about 30 ns (0.66 V -> 0.85 V; scratch DCO deck, tt). The units went from
40 to 45 um so that the LSB stays 101 uA at a 0.35 V tail with the diode's drain
now at 1.35 V (DC check, tt).
