# CMP pin load and its driver

## Symptom

The CMP pin of ctrl carried the tester's 10 pF in the benches and in the flow's constraints. No hd cell is characterised above 5 pF, so the flow's corner reports listed `cmp_driver` (buf_16) at 10 pF against 5 pF, with 19.9 ns of slew against 9.75 ns at the slow corner and 8.0 ns against 3.98 ns at the fast one.

## Cause

CMP leaves the macro into the chip's output cell, not into the tester. The tester's 10 pF sits behind that output cell, which drives it.

## Fix

CMP is loaded with 1 pF, the route to the output cell and that cell's input: `ccmp` in the rail fixture, `CCMP` in the ctrl block bench and `set_load 1.0` in `flow/ctrl/constraint.sdc`. The driver is now buf_8, the smallest hd buffer whose X pin is characterised to 1 pF at the slow corner (buf_6 stops at 0.36 pF there). It is still kept by `dont_touch`, so the pin's load stays off the sample net that feeds the clock gate.

The corner reports now list the CMP driver with its limits, and `scripts/flow_report.py` fails on any slew, capacitance or fanout violator. The figures of the routed block, with its parasitics:

| Corner | Slew | Slew limit | Load | Load limit |
|---|---|---|---|---|
| slow (ss, -40 C, 1.60 V) | 3.30 ns | 16.21 ns | 1.00 pF | 5.00 pF |
| fast (ff, -40 C, 1.95 V) | 1.19 ns | 5.86 ns | 1.00 pF | 5.00 pF |

The worst slew of the whole block is on the clock tree's input (1.00 ns against 1.50 ns at both corners), from the 1 ns input transition that the constraints set on every input.
