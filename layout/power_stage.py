"""Kahlift power stage floorplan picture"""

import sys

import gdstk

# Abut the blocks as the macro will: the phase generator's BOT pins on the pump's,
# and the pump's VOUT edge on the output capacitor's VOUT strap, centred on it
phase_gen_path, pump_path, cout_path, out = sys.argv[1:5]
blocks = {}
for path in (phase_gen_path, pump_path, cout_path):
    library = gdstk.read_gds(path)
    top = library.top_level()[0]
    blocks[top.name] = (library, top)

phase_gen = blocks["phase_gen"][1]
pump = blocks["pump"][1]
cout = blocks["cout"][1]
(_, _), (phase_gen_east, _) = phase_gen.bounding_box()
(_, _), (pump_east, _) = pump.bounding_box()
(_, _), (_, cout_top) = cout.bounding_box()

print("placing phase_gen, pump and cout side by side")
stage = gdstk.Cell("power_stage")
stage.add(gdstk.Reference(phase_gen, (0.0, 0.0)))
stage.add(gdstk.Reference(pump, (phase_gen_east, 0.0)))
stage.add(gdstk.Reference(cout, (phase_gen_east + pump_east, -cout_top / 2)))

library = gdstk.Library("kahlift_power_stage")
for cell in (stage, *[top for _, top in blocks.values()]):
    library.add(cell)
library.add(*{cell for _, top in blocks.values() for cell in top.dependencies(True)})
library.write_gds(out)
print(f"wrote {out}")
