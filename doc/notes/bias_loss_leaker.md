# Bias-loss leaker on STAGE

## Cause

An NMOS with its gate on VIN needs roughly 1 mm of channel length at w=0.42 um to sink only 0.1 uA, because it runs in strong inversion. The first cut used 16 devices of l=20 in series (0.3 uA, flat over corners). That stack hung 134 um2 of gate area on STAGE, spread along the stack, and slowed the output stage. A second try used two gated devices over a diode. It removed most of the capacitance, but its triode conductance (about 0.3 uS at mid-rail) held the output-stage gain near 40. Its leak also varied from 0.12 to 0.39 uA over the corners, and the trip moved by 13 mV.

## Fix

The leaker is now a saturated mirror copy that needs no bias. Three w=0.42 l=20 devices with their gates on VIN feed a diode-connected device of the same size (node KG). Four devices in series with their gates on KG sink a quarter of that current from STAGE. The top device is saturated, so STAGE sees only its drain.

| Corner | Reference (nA) | Leak from STAGE (nA) |
|---|---|---|
| tt | 204 | 46 |
| ss_cold | 97 | 22 |
| ff_hot | 309 | 71 |

The leak is small against the 2 uA pull-up, so the pull-up keeps its plain unit size. The trip then moves by less than 4 mV over the corners. With the bias absent, comparator_nobias.sp shows STAGE at 0 V and OUT at VIN at tt, ss_cold and ff_hot.
