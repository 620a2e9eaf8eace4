# Choosing the pump's layout fault

## Symptom

The first two slips tried for the pump's planted fault were not caught by its short bench (`pump_load`, the pump alone with its plates driven by sources and 360 uA drawn). Each was drawn in a scratch copy of the tree on the first drawing of the pump, which still had a met4 sheet over its plates, and run with `signoff sim signoff/pump.toml pump_load` at the four corners. Against the 4.97 V row:

| Slip | VOUT at tt, ss_cold, ff_hot, ff_cold | Caught |
|---|---|---|
| none (that drawing) | 5.693, 5.096, 6.293, 6.094 V | |
| a charge switch's p-well ring tied to the VSS ring | 5.751, 5.145, 6.349, 6.168 V | no |
| a body selector's drain on the other branch's top plate (SA1 on TOPB), in a copy of the schematic only | 5.678, 5.075, 6.279, 6.074 V | no |
| four plates a branch, the plate loop one short | 5.539, 4.936, 6.137, 5.928 V | ss_cold only, by 34 mV |
| each branch's switch gates fed from its own top plate | 2.702, 2.315, 3.167, 2.966 V | every corner |

## Cause

With its p-well on VSS a charge switch has about 3 V of back bias, so its threshold rises. The slip raised VOUT by about 50 mV. A likely reason is that the switch conducts less backwards while the plates cross, but this was not looked into. The selectors only charge the well's capacitance, so a selector on the wrong plate moved nothing that the mean output sees. The short plate loop takes 20 % of the branch's charge and fails only at ss_cold, too close to the limit to stay caught after a later change.

## Fix

The fault is `tests/faults/pump_gate_feed_swapped.patch`: one word in `layout/pump.py` joins each branch's gate track to the feed of its own top plate instead of the other branch's. Every switch becomes diode-connected and the pump no longer doubles VIN, and LVS also refuses it. `signoff/pump.toml` plants it and expects `spec:pump_vout` to fail.
