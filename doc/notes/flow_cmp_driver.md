# CMP driver in the stock OpenROAD flow

## Symptom

The first run of ctrl through the stock flow stopped in timing-driven global placement with `[CRITICAL RSZ-2008] buffering pin wire10/X: wire step options empty`. Before the crash the log shows `Removed 1 buffers`, then port buffers on four inputs and five outputs, and one more buffer on the CMP net.

## Cause

The placer's `remove_buffers` took out `cmp_driver`, the one buffer in the synthesised netlist, because Yosys's `keep` attribute does not reach the OpenROAD database. The sample net then drove the 10 pF of the CMP pin through a port buffer, and the resizer crashed while it tried to repair that net. The 10 pF is also far beyond `buf_4`, which the kit characterises up to 0.26 pF at the slow corner (56 ns of slew at 10 pF).

## Fix

`flow/ctrl/keep.tcl`, run as `PRE_FLOORPLAN_TCL`, sets `set_dont_touch` on `cmp_driver` and on the `cmp` net, so the flow keeps the buffer and leaves the pin's net alone. `rtl/ctrl.sv` now uses `sky130_fd_sc_hd__buf_16`, the strongest buffer of the library. Note that the pin still breaks the Liberty limits of that cell, because no hd cell is characterised above 5 pF. The corner reports list it at the slow corner (10 pF against 5 pF, and 19.9 ns of slew against 9.75 ns) and at the fast corner (10 pF against 5 pF, and 8.0 ns against 3.98 ns). The timing figures of the flow do not include these checks.
