# Unknown-output count in the Icarus testbench

## Symptom

The first run of `tests/logic/ctrl_tb.sv` reported 8019 unknown outputs, while the values it printed for the same samples were all 0 or 1.

## Cause

The count used `$isunknown` on the concatenated outputs inside an automatic task. In Icarus Verilog 13.0 that call returned 1 for known values in this testbench. The same call on plain nets in a separate small module returned 0, so the fault depends on the context and was not traced further.

## Fix

The testbench tests the reduction XOR of the outputs against `1'bx` with `===`, which is true whenever any bit is X or Z. The count is now 0, and the checks still fail on each of four deliberate RTL faults that were tried (reset removed from the enable, EN_A and EN_B decodes swapped, rising-edge sampling, CMP buffered from the enable).
