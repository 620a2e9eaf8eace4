# Supplies of the kept CMP driver

## Symptom

With `cmp_driver` marked dont_touch, the PDN step of the flow printed `[WARNING ODB-0383] cmp_driver is marked do not touch and will be skipped in global connections` once for each of its four supply pins. The run finished, but in the final database VPWR, VPB, VGND and VNB of `cmp_driver` were on no net, and the DEF listed the cell in neither VDD nor VSS. The GDS is still joined through the abutting rails, but any check that reads the database sees an unpowered cell.

## Cause

`global_connect` skips every dont_touch instance, and the platform's PDN script makes the first supply connections after `PRE_FLOORPLAN_TCL` has already marked the buffer.

## Fix

`flow/ctrl/keep.tcl` adds global connection rules for `cmp_driver` alone and runs `global_connect` before it sets dont_touch. The warning is gone, and the final database has the four pins on VDD and VSS. You can check this after a run by loading `6_final.odb` in OpenROAD and listing the nets of the ITerms of `cmp_driver`.
