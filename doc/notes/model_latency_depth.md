# Model ripple and the comparator's history

## Symptom

The first cut of the loop model took the comparator's latency from VOUT steps that all started 60 mV from the trip. At 300 uA and typical it gave a ripple 26 % above the transistors' at VIN 3.0 V (101 mV against 80 mV), 16 % above at 3.3 V and 11 % above at 3.6 V, against the specification's 20 %.

## Cause

The latency of the sense core depends on where VOUT came from as well as on the overdrive. The feed-forward capacitor lifts the tap by about 1.4 times a VOUT step for a few nanoseconds, and the distributed capacitance of the poly strings then pulls it below its final value for about 100 ns. The deeper VOUT was on the other side of the trip, the larger that swing, so a step from 60 mV away is slower than the loop, whose VOUT turns 25 to 65 mV from the trip. A second cut with a single-pole preamp and an integrating output stage fitted the steps no better than 58 % in latency, because the slow part is in the divider and not in the preamp.

## Fix

The sense-core latency is now measured from three depths (15, 30 and 60 mV) at five overdrives in each direction, and the model reads it against the depth that VOUT reached before each crossing. The ripple then lies 7 to 17 % above the transistors' (model bench at typical). The remaining bias has the same cause: in the loop, every packet gives the tap a fresh feed-forward lift that a single step does not, so the model's burst overshoots the trip by more than the rail's (40 mV against 23 mV at VIN 3.0 V).
