# Model ripple against the rail on the drawn power stage

## Symptom

With the pump, the output capacitor and the phase generator extracted, the model's ripple row (`signoff sim signoff/kahlift.toml model --corner tt`, run x_model on 75c2517) read 31.7 % against the 20 % of the specification. Before, on the schematic power stage, the same bench read 8.8 % (CI on ad7d40d).

| VIN | Model, 5 to 25 us | Rail, 5 to 25 us | Error |
|---|---|---|---|
| 3.0 V | 81.6 mV | 66.7 mV | 22.3 % |
| 3.3 V | 107.3 mV | 81.4 mV | 31.7 % |
| 3.6 V | 134.4 mV | 124.2 mV | 8.2 % |

## Cause

The window ripple is the largest skip cycle in the window, and a skip cycle's ripple steps by about one packet with the length of its burst. At 3.3 V the rail locks into three-pulse bursts every eight clock cycles: each burst starts 36.1 mV under the trip and the start level settles toward 33.3 mV under it, so every cycle in the window gives 78.8 mV. The model runs the same three-pulse cycles with 81.5 mV (4 % more), but its start level climbs 0.7 mV a cycle, and after it passes 33.9 mV under the trip the next down-crossing misses a sampling edge. That cycle droops one clock longer and bursts four pulses (107 mV), every fifth cycle. At 3.0 V the model's bursts run six or seven pulses where the rail's run four to six.

The parts of the model match the transistors to about 1 %. The packet of one passed pulse at VOUT 4.978 V is 81.4 pC both in continuous pumping and in bursts of three pulses every 800 ns (a copy of the model's pump deck at tt, 3.3 V), and the model's line through its two forced points gives 81.8 pC at 4.97 V. The droop between bursts is 148.1 mV/us on the rail and 148.3 mV/us in the model. Whether a cycle locks or slips turns on a sub-millivolt difference in the start level, about 5 ns of comparator timing, so the window figure moves by a whole packet with errors of that size.

## Attempts

1. The model bench as it stands on the extracted power stage (x_model): 31.7 %.
2. The pump fitted between forced levels of 4.92 and 5.02 V, across the band where VOUT regulates, in place of 4.85 and 5.10 V (x_model2): 31.8 %. This came from reading the forced source's level as VOUT, which put the pump's current about 1 % under its line. With VOUT taken behind the pad (the pump's current lifts it 8 mV over the source) the line is within 0.1 %, so the change was taken back.
3. Each packet delivered at the charge centroid of its current pulse, 8.75 ns after the clock edge where the plate's half-swing comes at 4.84 ns (measured from the output current of the continuous run above), on the parameters of attempt 1 in the model's own loop: 31.7 % for a shift of 2 to 3.9 ns and 32.4 % for 6 ns. The slip pattern did not move.

## Status

The row is listed in `signoff/pending` as `kahlift:spec:model_ripple` with its best figure, 31.7 %. Fitting the comparator's latency from a packet train rather than a single step at the tap (the gap of note model_ripple_spread) is the next thing to try, because the lock turns on the time from the down-crossing to the decision.
