# The model's ripple over many skip cycles

## Symptom

At ff_cold, VIN 3.6 V and 300 uA the ripple row read 131.4 mV over its 20 us window, while other windows of the same corner on transistors reached 155 to 163 mV (the same run at 14 to 17 us, the open-pin run and the switching bench). A burst runs one clock pulse longer when the tap crosses VREF just after a sampling edge, and a 20 us window may hold no such burst.

## What the model now gives

`python3 -m kahlift.model_bench --spread` (the `model_spread` bench) fits the cycle model from the block runs at VIN 3.6 V and runs at least 1000 skip cycles. At the first skipped pulse of each burst, VOUT and the comparator are held for a seeded draw that is uniform over one clock period while the clock runs on, so each next trip crossing lands at a fresh phase. The bench fails unless every one of 20 phase bins holds a crossing. Comparator noise is off, as on transistors. Each skip cycle's ripple is the peak to peak of VOUT from one burst start to the next.

| Corner | Worst | q50 | q90 | q99 | 20 us window | Skip cycles | Bursts of 2 / 3 pulses |
|---|---|---|---|---|---|---|---|
| tt | 137.5 mV | 127.2 mV | 131.6 mV | 136.6 mV | 132.8 mV | 1316 | 324 / 992 |
| ff_cold | 135.2 mV | 122.7 mV | 128.6 mV | 133.5 mV | 134.4 mV | 1289 | 197 / 1092 |

Both rows come from `signoff sim` of the bench on the folded sense core, on parameters fitted from block runs (pump schematic, sense core extracted). The bench takes about 125 to 140 CPU seconds at one corner, almost all of it in the four block runs.

## Cause of the gap

The model's worst at ff_cold stays 20 to 28 mV under the transistors' 155 to 163 mV. In its three-pulse bursts the comparator's rising decision already lands 4.5 to 40 ns after a sampling edge, so these are the bursts that run one pulse longer, and no crossing phase gives a four-pulse burst. The transistors would have to decide 60 ns or more later than the model's step-latency table says. The latency table is measured from a single step at the tap, while in a burst the packet train lifts the tap and lets it sag between packets. This has not been checked.

## Status

The row model_ripple_worst holds the model's worst under the specification's 200 mV at tt and ff_cold, but it does not bound the transistors' ripple. The gap stays listed in `signoff/pending` as model_ripple_long_burst until the latency is fitted from a packet train.
