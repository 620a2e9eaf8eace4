# Trapezoidal ringing in the test-mode walk

## Symptom

The first run of the test-mode walk at tt reported 5.89 V of gate stress, above the 5.5 V limit, on a device of the phase generator. The node was GUBM, the junction of the two series NMOS of the B branch's pull-up gate stage, which sat at 5.79 V for a few steps when TEST changed from 00 to 10.

## Cause

The change drops ENBH while PH1 is high, so GUBM is left with almost no capacitance and no path to a rail. ngspice's default trapezoidal rule rings such a node. The same stack alone, simulated with 10 ps steps, peaks at 2.5 V.

## Fix

`benches/test_modes.sp` sets `.option xmu=0.3`, which damps the trapezoidal rule, and the node then peaks at 3.3 V. Gear integration also removed the ring but stalled at ff_hot soon after reset release. The other rail benches have no enable edges while the clock runs and keep the plain rule.
