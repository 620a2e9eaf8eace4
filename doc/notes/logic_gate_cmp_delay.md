# CMP delay in the gate-level bench

## Symptom

When the per-phase checks compare CMP with the reference model at every check, and reset is asserted 4.5 ns after a CLK edge, the closed-loop bench on the synthesised netlist reports CMP still high at the check 5 ns after that edge. The RTL run of the same bench passes.

## Cause

The kit's flip-flop models are compiled with a unit delay (`UNIT_DELAY=#1`), so the gate-level sample, and CMP with it, clears 1 ns after RESET_N falls. The reference model clears at once, and the check comes 0.5 ns after the assertion.

## Fix

The per-phase checks compare CMP only once the reference sample has been steady for 2 ns, and every reset case checks CMP for 0 at 2 ns after the assertion. Both runs pass, and the offsets at 4.5 ns and 54.5 ns stay in the reset sweep.
