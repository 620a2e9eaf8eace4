# Clock step from x in the reset test

## Symptom

The first reset test drove RESET_N, ABOVE, TEST and CLK at the same instant, 2 ns after power-up, with CLK going from x to 0. A copy of the RTL whose flip-flop had lost its asynchronous reset still reported no unknown output in the RTL run, while the gate-level run of the same copy reported CMP unknown. A second version drove CLK low at time zero and probed the registers after that. It then read the sample as x even in a copy of the RTL that gave `sample` an initial value of 0.

## Cause

Icarus treats a step from x to 0 as a falling edge. In the RTL the `always_ff` block ran on that step and loaded the sample while reset was already low, so the missing reset did not show. The kit's flip-flop model does not clock on a step from x, which is why the gate-level run differed. With CLK driven low at time zero, the same step loaded the still unknown ABOVE into the sample and overwrote the initial value before the probe read it.

## Fix

The reset test now reads `dut.sample` and `dut.clock_gate.m0` at 0.5 ns, before any input is driven, and fails if either is known. CLK is driven low at 1 ns while ABOVE is still x, and reset is asserted at 2 ns. The copy with the synchronous reset now reports CMP unknown in both runs (unknown_outputs 2), and the copy with the initial value fails the probe.
