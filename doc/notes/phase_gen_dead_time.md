# Driver dead time too short in the first cut

## Symptom

In the first cut of `spice/phase_gen.spice`, the delay pair in the non-overlap loop used L = 0.5 um inverters. At tt, 3.3 V the second phase rose only 0.33 ns after the first one fell. The pull-down gate of the BOTA driver fell through 0.6 V only 0.13 ns before the pull-up gate fell through 2.7 V (0.11 ns for BOTB). That margin is a small fraction of the gate edge, so a slow corner or device mismatch would turn the 160 um pull-up and the 60 um pull-down on together at every edge.

## Cause

The dead time of each driver is the loop delay (NOR gate plus delay pair) less the difference between the three-stage pull-up path and the four-stage pull-down path. With minimum-length delay inverters the loop delay was no longer than one gate edge.

## Fix

The delay pair (DL1A, DL1B and DL2A, DL2B) now uses L = 2 um. At tt, 3.3 V the margin is 1.24 ns for the BOTA driver and 1.21 ns for the BOTB driver, measured on the same thresholds. The plates still switch together, because both make edges come from the same phase, and the skew between BOTA rising and BOTB falling at 50 % stays under 0.1 ns.

## On the drawn block

The drawn phase generator lengthens each gap by 0.5 to 0.8 ns: 1.98 and 2.00 ns at tt against 1.21 ns on the schematic, and 1.27 ns at ff_cold against 0.78 ns (`signoff run signoff/phase_gen.toml`, the block alone with the pump's schematic as its load). The L = 2 um delay pair is weak, so each fF of wiring on FB1X or FB1 adds about 0.05 ns, and each fF on PH1 or PH2 about 0.012 ns. Removing the wiring capacitance of those nets and the clocks from the extracted deck brought the tt gap back to 1.10 ns. The delay pairs, the NAND stacks and the phase spines now stand on the boundary between the PMOS and NMOS groups, which took the tt gap from 2.18 to 1.98 ns. The rest is the devices' own poly and contacts. The longer gap is on the safe side and costs under 2 % of each 50 ns half period, so the sizes were kept. The plate skew stays within 0.045 ns at every corner.
