# The rail's CPU time on the drawn power stage

## Symptom

The first `.ci/run` with the pump, the output capacitor and the phase generator extracted (clean clone of 15806f6) took 2231 s on 8 cores and 14,866 CPU seconds, against 1661 s and 10,959 CPU seconds on the schematic power stage (08ddac8). The benches that pump through most of their run grew most: start-up from 1387 to 1900 CPU seconds, open pins from 612 to 1054, sequencing from 516 to 817, the phase-skew bench from 371 to 592. Regulation, which idles between short bursts, grew from 3068 to 3278.

## Cause

One start-up run (ff_cold, VIN 3.0 V, `signoff sim` on 75c2517) took 224.5 s with Magic's netlists as extracted. The time points barely changed (35,298 against 34,661 with every block as a schematic), so each point cost more. With the pump's 44 fingers merged into its nine devices the run took 204.1 s, and with the phase generator's 253 capacitors removed from that deck it took 122.4 s. With the same capacitors moved onto VSS net by net, each coupling capacitor landing in full on both its nets, it took 127.5 s. The couplings between the phase generator's switching nodes, not its devices or its capacitance, made the runs slow.

## Fix

`make extract` prepares the rail's netlists of the two blocks from `signoff extract` with `scripts/reduce_extraction.py`: the pump's fingers as devices with m (44 fingers into 9 devices, as the schematic gives them), and the phase generator's capacitors on ground net by net (253 into 34). `signoff/kahlift.toml` gives them as the cells' `extracted` netlists, which signoff matches against the schematics. The block configurations `signoff/pump.toml` and `signoff/phase_gen.toml` still simulate Magic's netlists as extracted.

On the phase-skew bench at tt (`signoff sim`, 61063ee) the grounded couplings move the plate skew from -0.032 to -0.024 ns and shorten the break-before-make gaps from 1.98 and 2.01 ns to 1.92 ns, because a coupling between two nodes that swing apart acts twice on each of them. The start-up run above kept its figures (9.80441 against 9.80449 us, gate 4.991 V).
