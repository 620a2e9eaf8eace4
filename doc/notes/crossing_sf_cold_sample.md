# Sampling flip-flop at the sf_cold crossing

## Symptom

`make crossings` ran the rail's `startup` and `regulation` at the eleven crossings. Every start-up run met its rows (at most 10.30 us, highest gate voltage 5.05 V), and 42 of the 44 regulation runs met the mean, ripple, gate and junction rows. The post script rejected the other two, both at sf_cold (slow NMOS, fast PMOS, -40 C) at 300 uA, so the crossings' regulation rows read "not measured":

- VIN 3.6 V: the sample rose at 0.982 us, 31.6 ns after a falling CLK edge, while CLK was still low. VOUT had crossed the trip about 30 ns before, so ABOVE was rising at that moment.
- VIN 3.0 V: the sample rose at 15.989 us, 38.6 ns after a falling edge, and fell back 3.4 ns later. VOUT sat at the trip (4.975 V) through that falling edge.

While CLK is low the master latch of `dfrtn_1` is closed, so a change of ABOVE then must wait for the next falling edge. In both runs the solver took 2 to 5 ns steps through the change.

## Cause

Not separated. Either the master latch lets a late ABOVE through at that corner, which would make the synchroniser's state reach the clock gate's latch near a rising edge, or the solver's long steps carry the master node with the change of its input. The runs saved CLK, RESET_N and the sample only, not the latch nodes.

## Status

Listed as crossing_sf_cold_sample in `signoff/pending`. The next step is the same two runs with the flop's master and slave nodes saved, and once more with CLK's low phase taken in short steps.
