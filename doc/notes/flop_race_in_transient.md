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

## Status at the time

The sign-off benches kept the `pulse` clock, because the bounded edges doubled the CPU time of every rail transient, and the pending row on the race was removed. Both are superseded below.

## Rejecting such a run

Every rail bench's post script, the model bench's rail runs and the trip search now reject a run in which the sampling flip-flop's output (`xdut.xctrl.sample`) changes other than from 2 ns before the middle of a falling CLK edge to 25 ns after it, or while RESET_N holds it clear. No figure then comes from such a run. Each change is timed by its first point past VDD/2, because a long step that ends at a rising edge puts an interpolated crossing anywhere inside it.

The window grew twice from a first 0 to 5 ns:

- In `load_step` at ff_hot, 19 changes sat at the middle of a falling edge to the picosecond. The step that carries CLK across the fall also carries the sample, so the two interpolated crossings share one step and the sample's can land a fraction of a nanosecond ahead.
- In `sequencing` at ss_cold (VIN after VDD), the sample rose 10.3 ns after a fall, with VOUT at 4.975 V, on the trip. ABOVE crossed as the master latch closed, and the latch resolved late. That is the synchroniser's own behaviour, and the clock gate still reads the sample 40 ns before the next rising edge.

## The race with the settled starts

With the settled starts and a 50 ns step limit, `regulation` at tt, 3.0 V, 300 uA raced at 6.3008 us: one 0.72 ns step took CLK from 0.25 to 1.49 V and the sample from 0 to 1.2 V. The model bench's rail run at the same point raced at the same instant, so the rule rejected both. Runs of that point, each with one change:

| Change | Step across the middle of each rising edge (248 edges) | Race | CPU |
|---|---|---|---|
| none (`pulse`, 1 ns edges) | median 276 ps, largest 648 ps | at 6.3008 us | 110 s |
| `.option chgtol=1e-15` | median 188 ps, largest 663 ps | at 18.5404 us | 172 s |
| `.option chgtol=1e-16` | median 150 ps, largest 663 ps | none | 219 s |
| 0.2 ns edges | median 60 ps, largest 270 ps | at a rising edge near 13.80 us | 103 s |
| `pwl` with points at 40 to 70 % of each rising edge | 22 ps at every edge | none | 113 s |

Those points left a second kind of race. In `test_modes` at ff_hot the sample rose at 5.5001 us, in the first step after the rising edge began, with CLK at 0.14 V and both of the flop's clock inverters still unswitched (saved: `a_27_47#` 1.988 V, `a_193_47#` -0.002 V). In one 124 ps step the master node `a_543_47#` fell from 1.98 to 0.41 V, although its input gate was off, and the slave followed. The step before it was 7.8 ns long. The same run raced at the same instant with SPARSE in place of KLU, with plain trapezoidal steps, and with a 10 or 20 ns step limit. With a 5 ns limit the step into the edge was 4.1 ns and it did not race. A clock point 2 ns ahead of each rising edge removed it too (`test_modes` at ff_hot, `regulation` at tt, 3.0 and 3.3 V, 300 uA, each of which had raced), at about the CPU of the plain clock, while a 5 ns limit on every step costs more in the long idle stretches.

The clock is now that `pwl` (`benches/include/clock.spice`, shared by every rail bench and the trip search): points every 50 ps from 40 to 70 % of the rising edge's swing and one at 80 %, and one more 2 ns before each rising edge. Its edges are still 1 ns. Each breakpoint limits the next step to a tenth of the gap to the following one, so every step across the middle of a rising edge stays near 20 ps, and the step into the edge stays under 2 ns. The CPU figures above come from runs made side by side with other work, so they compare only roughly.

## A third kind on the drawn power stage

The first `.ci/run` with the power stage extracted (15806f6) rejected two runs. In `regulation` at ss_cold, VIN 3.0 V, 300 uA the sample rose at 11.6105 us, 10.5 ns after a rising edge had finished and with CLK high: in one 0.72 ns step ABOVE went from -0.08 to 0.78 V and the sample from 0 to 1.38 V. A sky130_fd_sc_hd__dfrtn_1 holds its slave closed while CLK is high, so the likely cause is the solver settling the slave in its other state within one long step across an edge of ABOVE, which was not confirmed on the internal nodes. The trip search at ff_hot was rejected for a change and its return 5 ns apart at 95.589 us. A copy of the regulation deck cut to 11.75 us did not race (its steps fell differently), and after the phase generator's couplings were grounded (61063ee) the same point ran clean (`signoff sim`, mean 4.963 V, ripple 63.3 mV). An edge of ABOVE is not tied to the clock, so no breakpoint can guard it. A run that races is still rejected, and no figure comes from it.

In the CI runs on bdb614d to 6d20ed1, `regulation` at ff_hot, VIN 3.6 V, 300 uA was rejected for a change at 23.9258 us and its return at 23.9281 us with CLK high. In the CI run on 2fa9ff7, where only the pump's outer VSS ring had moved 0.2 um, the same point ran clean, while `regulation` at ss_cold, 3.3 V, 300 uA and the trip search at ff_hot were still rejected at the same instants as before. Which runs race follows the solver's steps and can change with any change to a netlist.
