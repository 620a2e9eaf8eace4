# Sampling flip-flop races in the whole-rail transient

## Symptom

In `load_step` at ff_hot, 10 uA, a burst at 82 us went on for four pulses although ABOVE was high from the first one, and VOUT reached 5.17 V. The light-window mean after the step back became 5.07 V, and the load-step error 70 mV, against 16 to 19 mV at the other points of the same run.

## Cause

The saved nodes of the kit's sky130_fd_sc_hd__dfrtn_1 show the sample changing on the wrong clock edges. At the rising CLK edge, one time step of 265 ps ends with the cell's inverted clock (a_27_47) half way down and its complement (a_193_47) still low. At that point both the master's PMOS pass gate and the slave's PMOS pass gate conduct, so D runs through both latches and Q rises half a cycle early. At the next falling edge the master node then flips back, so the gate passes every other pulse while ABOVE stays high. The same cell alone, at ff, 125 C and 1.98 V, with the same clock edge through 50 Ohm and 2 pF and D rising 9 ns after a falling edge, holds its state with time steps limited to 0.02, 1 and 10 ns. The race therefore comes from the step size that the whole rail's transient takes across the clock edge, not from the cell.

## What was tried

With `.option chgtol=1e-15` the same run shows no such burst (two pulses, VOUT at most 5.070 V) and takes 284 s against 223 s. With 1e-16 it takes 333 s, and steps inside the clock edges still reach 276 ps (430 ps at the default), so a tighter charge tolerance makes the race rarer but does not rule it out.

## Status

The sign-off runs keep ngspice's default tolerances, because the tighter one would take CI past its 30 minutes without bounding the step. Any whole-rail figure can carry such an event. It is listed in `signoff/pending` (sim_flop_race) until the synchroniser's clock edges are simulated with bounded steps.
