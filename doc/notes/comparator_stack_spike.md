# Spike on the leaker stack nodes

## Symptom

The first whole-rail load step at tt reported the worst junction voltage, 5.09 V, on the drain of a device in the comparator's leaker stack (node KS2), although the comparator runs from VIN at 3.3 V. The peak came at 1.7 us, during the supply ramp, when no node of the circuit was above 2.8 V.

## Cause

The internal nodes of the long series stacks (KR1, KR2, KS1 to KS3) carry only femtoamps and had no capacitance beyond the tiny junctions of w=0.42 devices. The transient solution let them jump far outside the supply range for a few steps. The stress check reads every node, so the spike set the bench figure.

## Fix

Each stack node now carries a 1 fF estimated wire load in `spice/comparator.spice`, as the drawn stack will have. The same ramp then keeps the stack nodes below 1.9 V, and the worst junction of the rail follows VOUT.

The drawn sense core replaced these estimates. Each stack node has its own diffusion and a met1 plate of about 1.7 fF in the extraction, and the `stack_ramp` row of `signoff/sense.toml` holds the highest stack node to 500 mV above VIN while VIN ramps. Drawn with shared diffusion, the stack nodes keep almost no capacitance and rise 4 to 6 V above VIN, which is the planted layout fault of that configuration.
