# Comparator latency in the first cut

## Cause

The first comparator netlist took 650 ns (rise) and 1120 ns (fall) at ss_cold to answer a 6 mV step of VOUT centred on the trip. The preamp had a DC gain of about 310 and a pole near 150 kHz, because PRE carried about 190 fF. Most of that was the 32 um2 gate of the output-stage NMOS and its Miller capacitance. At the tap the step is only ±0.7 mV, so PRE settles on that 1 us time constant, and the output stage reaches its balance point only after several hundred nanoseconds. STAGE was slow as well, because the 16-device leaker stack hung its channel capacitance on it, and the output-stage gain was only about 60.

## Fix

The following changes were made and simulated one at a time with the latency bench.

| Change | Effect |
|---|---|
| NMOS load and output-stage units cut from w=2 l=16 to w=1.2 l=8 | PRE capacitance falls to about a third |
| XMRG, a w=0.42 l=20 NMOS in triode from PRE to DIODE | preamp gain 9 to 28 with a 7 to 13 MHz pole |
| Leaker rebuilt as a saturated mirror copy | STAGE keeps its gain and loses the stack capacitance |
| Output inverter cut to w=0.42 l=1 | lighter STAGE |

With these changes, comparator_latency.sp gives 88 ns (rise) and 111 ns (fall) at ss_cold, 3.0 V for the 6 mV step. The worst corner is ff_hot with 135 ns, because XMRG has the most gate drive there and the preamp gain is lowest. The trip sigma stays within its target (the trip_sigma row on `trip_static`).
