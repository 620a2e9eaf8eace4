# Driver dead time too short in the first cut

## Symptom

In the first cut of `spice/phase_gen.spice`, the delay pair in the non-overlap loop used L = 0.5 um inverters. At tt, 3.3 V the second phase rose only 0.33 ns after the first one fell. The pull-down gate of the BOTA driver fell through 0.6 V only 0.13 ns before the pull-up gate fell through 2.7 V (0.11 ns for BOTB). That margin is a small fraction of the gate edge, so a slow corner or device mismatch would turn the 160 um pull-up and the 60 um pull-down on together at every edge.

## Cause

The dead time of each driver is the loop delay (NOR gate plus delay pair) less the difference between the three-stage pull-up path and the four-stage pull-down path. With minimum-length delay inverters the loop delay was no longer than one gate edge.

## Fix

The delay pair (DL1A, DL1B and DL2A, DL2B) now uses L = 2 um. At tt, 3.3 V the margin is 1.24 ns for the BOTA driver and 1.21 ns for the BOTB driver, measured on the same thresholds. The plates still switch together, because both make edges come from the same phase, and the skew between BOTA rising and BOTB falling at 50 % stays under 0.1 ns.
