# MIM top plate overlap in the extraction

## Symptom

The first drawing of the output capacitor gave 1.868 nF at ss_cold in `signoff run signoff/cout.toml`, where the schematic's 100 plates give 1.782 nF. Magic's netlist held 86.1 pF of wiring from VOUT to VSS, far more than the straps and bridges can hold.

## Cause

Magic keeps the capm on a plane of its own, outside the met3 to met4 order of its capacitance rules, so the capm does not shield a plate's met4 from its met3. Each square micron of met4 over a plate therefore counts about 84 aF of overlap to the bottom plate. The first drawing covered each 100 um plate with a met4 sheet, 0.83 pF a plate and 83 pF in all. In silicon the capm sits between the two metals and that overlap is not there.

## Fix

The top plate's met4 is now a 1.5 um frame with 1 um strips across it at 10 um, each on a line of via3 (`Drawing.mim` in `layout/parts.py`), which is how every plate of the pump and the output capacitor is drawn. The same `signoff run signoff/cout.toml` then gave 29.9 pF of wiring and 1.812 nF at ss_cold (2.271 nF at ff_hot). Part of the 29.9 pF is still met4 over capm, so the true low end lies between the schematic's 1.782 nF and 1.812 nF, and the flying capacitors of the pump read high by the same small fraction of their plates. The mesh also keeps met4 off 98 % of the output capacitor's area.
