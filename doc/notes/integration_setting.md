# One integration setting for the rail

## Symptom

With VDD 10 us behind VIN at fs, -40 C, a series-PMOS midpoint of the phase generator's PH2 NOR (NO2M) rang to -2.72 V within one 0.77 ns step under the plain trapezoidal rule, a 6.47 V gate stress that the circuit does not have. Only the test-mode bench damped the rule, so a stress figure depended on which bench happened to put an edge on a bare stack node.

## Fix

`benches/include/integration.spice` sets `.option xmu=0.3 klu` for every rail bench and the trip search. The damped rule kept the same node between 0 and 3.94 V in that case, and Gear integration had stalled the rail at ff_hot.

## What the setting moves

`regulation` at tt, VIN 3.3 V, 300 uA, run with each setting on this design (`signoff sim`, one run each, side by side with other work):

| Setting | Mean | Ripple | Efficiency | Supply current | CPU |
|---|---|---|---|---|---|
| xmu=0.3, KLU (the rail's setting) | 4.9736 V | 93.4 mV | 65.08 % | 700.2 uA | 116 s |
| the same, started from a ramp, window 25 to 45 us | 4.9733 V | 93.4 mV | 65.08 % | 700.2 uA | 174 s |
| plain trapezoidal, KLU | 4.9709 V | 93.9 mV | 68.36 % | 666.3 uA | 115 s |
| xmu=0.45, KLU | 4.9728 V | 93.8 mV | 67.36 % | 676.5 uA | 110 s |
| xmu=0.3, KLU, trtol=1 | 4.9692 V | 81.7 mV | 66.33 % | 686.5 uA | 192 s |
| plain trapezoidal, KLU, trtol=1 | 4.9693 V | 81.8 mV | 68.67 % | 663.1 uA | 190 s |

The settled start changes no figure. Between the rules the mean moves by under 3 mV and the ripple by 0.5 mV, within the run-to-run spread of a 20 us window. The efficiency does not: the damped rule draws about 34 uA more from VIN, so efficiency reads 3.3 points lower. With steps seven times tighter the damped figure rises to 66.33 % while the plain rule's stays near 68.5 %, so the damped rule's error is an integration error and it errs low. The efficiency rows (45 % at every corner, 60 % stretch at typical) are met with that bias, and the datasheet gives both figures.

The ripple also fell from about 93 to 82 mV with the tighter steps, under either rule, at a 3 mV lower mean. The rail's ripple and mean figures therefore depend on ngspice's default step control as much as on the rule, which this setting does not change.

## Open

A setting that damps the bare stack nodes without the efficiency bias (xmu between 0.3 and 0.5, checked against the ringing case) has not been found. It stays listed as integration_efficiency_bias in `signoff/pending`.
