# Clock gate kept out of the tree builder

## Symptom

With `set_dont_touch` on both kit cells of ctrl, the flow stopped in clock tree synthesis with `[ERROR ODB-0370] Attempt to disconnect term CLK of dont_touch instance clock_gate`.

## Cause

The tree builder connects each clock sink to a new buffer, so it must disconnect the CLK pin of `clock_gate` from the clock port. A dont_touch instance forbids that.

## Fix

`flow/ctrl/keep.tcl` marks only `cmp_driver` and the `cmp` net. The clock gate needs no mark, because it is not a buffer and `remove_buffers` leaves it in place.
