# Peak detector: a larger replica current made the trip corner-dependent

**Seen.** Deck `peakdet_trip.sp` with the ladder's top tied to a fixed 1.8 V (scratch
copy, so only the detector moves), replica sink 18 units against the followers' 4:
trip at AT = 0, 8, 15 of -7.8 %, -1.8 %, -1.8 % at ss_hot and +6.1 %, +3.7 %, +1.7 %
at ff_cold, with the taps set at tt.

**Cause.** The ratio was meant to stand for the followers' peak-to-mean current (a
weak-inversion estimate, sqrt(2 pi x)/2 with x the gate swing over n Vt). The
followers run in moderate inversion near the peaks and the replica in a different
region at 4.5 times the current, so the two gate-source voltages moved apart with
process and temperature by 10 to 30 mV.

**Fix.** The replica carries the same current as the followers (same device, same
current density; 4 uA in this run, 8 uA in the block now): with the same fixed ladder the tap each code needs moved by at
most 0.4 mV (AT = 0), 6 mV (AT = 8) and 9 mV (AT = 15) over the three corners,
1.7 % of the target at most. The offset between the pulsed and the DC follower is
taken by the ladder, set at tt.
