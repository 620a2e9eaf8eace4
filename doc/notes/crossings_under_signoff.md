# Block decks under signoff

## Symptom

In the first signoff run of the crossings two benches gave no value at any crossing. comparator_dc stopped with "no such device or model name m.xsense.xmkl1.msky130_fd_pr__nfet_g5v0d10v5", and ctrl_tran printed every figure (none of them wrong) but signoff voided each run on the ngspice warning "upper limit 140005 should be 140000".

## Cause

comparator_dc reads the leaker currents with `@m.xsense.xmkl1...[id]` and `@m.xsense.xmkd...[id]`. The crossings simulate the extracted sense core, whose devices are renumbered, so those names do not exist. Under the plain corner loop the deck ran the schematic. In ctrl_tran the pulse-width window `v(gclk)[rise_index - 100, rise_index + 800]` runs past the last point for a rising edge near the end of the run, and signoff treats any ngspice warning of this kind as a voided run.

## Fix

comparator_dc no longer reads device currents, and ctrl_tran holds the window's upper index at `length(v(gclk)) - 1`. In the run of `make crossings` on f94beee every block row was measured at every crossing and met.
