# Corner loop in the block benches

## Cause

The block benches rebuild the circuit for each corner with `circbyline`. Two problems came up on the first run. First, `circbyline` lower-cases the whole line, so a `.lib` path under /opt/pdk/sky130A could not be found. Second, `compose ... values 27 -40 125` was parsed as the expression 27-40, so the ss_cold run actually ran at 125 C. That run still printed a trip, so the bad temperature was not visible in the result.

## Fix

The benches load models through benches/blocks/corners.lib, which has a lower-case path. It defines tt, ss_cold (ss devices, low poly and MIM), ff_hot (ff devices, high poly and MIM) and tt_mm. Corner tables are now filled one element at a time with `let`. Each bench echoes the temperature and VIN it is about to run, so you can check them in the log.

The block benches have since become plain decks at one corner. `make level_shift` and the other `run_corners` targets rewrite their kit path, `.lib` section, supplies and temperature for each corner, and `make crossings` writes its own copy of each deck with the models of each crossing, so `circbyline` and corners.lib are gone.
