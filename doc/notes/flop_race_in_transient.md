# Sampling flip-flop in the whole-rail transient

## Symptom

An earlier `load_step` run at ff_hot, on the Yosys netlist of the control logic, showed a burst at 82 us that ran four pulses with ABOVE high, and a load-step error of 70 mV. The saved nodes showed the sample changing at a rising CLK edge across a time step of 265 ps. That explanation also said the master node flipped back at the next falling edge so that the gate passed every other pulse, which no saved waveform showed.

## Runs

`load_step` was run twice at ff_hot on the routed netlist of the control logic (sense core extracted, the rest as in `spice/`), saving CLK, the flop's clock (`clknet_1_0__leaf_clk_regs`), D (`net1`), Q (`sample`), the flop's clock inverters (`a_27_47#`, `a_193_47#`), its master (`a_543_47#`) and slave (`a_1108_47#`) nodes, and the clock gate's enable and latch node.

| Run | CLK source | Largest step across a CLK edge | Sample edges off a falling edge | Pulses passed with the sample high | error_max_mv | CPU |
|---|---|---|---|---|---|---|
| default | `pulse`, 1 ns edges | 428 ps | 1 of 37 (89.10 us) | 0 of 76 | 16.58 | 328 s |
| bounded | `pwl` with a point every 0.1 ns along each edge, repeated | 8 ps | 0 of 37 | 0 of 76 | 16.53 | 674 s |

## Cause

In the default run one time step runs from 89.1001 to about 89.1008 us across a rising CLK edge, while D has been high since 89.063 us. Inside that single step both clock inverters of `dfrtn_1` swing (a_27_47# from 1.98 to 0.14 V, a_193_47# from 0 to 1.79 V), so the master's and the slave's pass gates are both seen conducting, and Q rises at the rising edge instead of 50 ns later at the falling one. With the edges taken in 0.1 ns steps the same window holds, and Q rises at 89.15 us as the cell's function says. The race is the integrator's, not the circuit's.

Such an early sample cannot change what the pump does. The clock gate's latch is opaque while CLK is high, so the gate reads the sample only after the falling edge, when the flop has sampled D for real and the slave has taken the master's value. Both runs pass the same 76 pulses, and their load-step errors agree within 0.05 mV. The earlier four-pulse burst was not reproduced on the routed netlist.

## Status

The sign-off benches keep the `pulse` clock, because the bounded edges double the CPU time of every rail transient. The pending row on the race is removed.

## Rejecting such a run

The default clock still lets an occasional time step span a rising CLK edge, so every rail bench's post script now rejects a run in which the sampling flip-flop's output (`xdut.xctrl.sample`) changes anywhere but within 5 ns after a falling CLK edge, or while RESET_N holds it clear. No figure then comes from such a run. The first version of the rule took the latest falling edge at or before each change. In `load_step` at ff_hot it rejected 19 changes, each at the mid-point of a falling edge to the picosecond (for example 11.6505 us): the time step that carries CLK across its falling edge also carries the sample, so the interpolated crossings of the two fall in the same step and the sample's can land a fraction of a nanosecond ahead. The rule now takes the nearest falling edge and accepts a change from 2 ns before its mid-point to 5 ns after it. The same run then passed, and the known-answer tests in `tests/test_post.py` cover a change at a rising edge, one long after a fall, one inside the falling edge's step, one in reset and one with no clock at all.
