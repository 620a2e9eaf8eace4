# Low-power cells in the ctrl netlist

## Symptom

The first synthesis of ctrl mapped the MUX_EN decoder onto `sky130_fd_sc_hd__lpflow_isobufsrc_1`.

## Cause

ABC picks any cell of the Liberty file that implements the function at the lowest area. The lpflow cells are isolation and power-gating cells meant for a switched power domain, and a stock flow keeps them out of general logic.

## Fix

The synthesis script (now `scripts/synth_ctrl.tcl`) passes `-dont_use` for the lpflow, probe, clock-buffer and clock-inverter cells to both `dfflibmap` and `abc`. The decoder now maps onto `nand2_1`, `nand2b_1` and `nor2b_1`.
