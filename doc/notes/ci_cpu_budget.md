# CI's CPU budget

## Symptom

CI on a clean clone of 46492f6 took 3259 s on 8 cores and about 22,000 CPU seconds, about 19,100 of them in the rail's spec runs. On a 2-core host that is about three hours, past CI's 120 minutes, and every block drawn later adds parasitics to each rail transient.

## Cause

Most rail runs spent their first 15 to 20 us on the supply ramp and start-up before the window that their rows measure. The bias bench ran two 60 us transients where one holds both cases. The static trips swept 1500 to 4800 points at a fine step, and in the sign-off's HSPICE compatibility mode every point starts cold (note static_trip_sweeps). The model's latency deck ran a 0.2 ns step limit over 30 us.

## Fix

- Regulation, switching, load-step and test-mode runs start settled (`benches/include/settled.spice`): supplies, reference and bias at their levels with reset held, VOUT at 4.93 V, 40 mV under the trip, and each top plate where an idle cycle leaves it. The post script rejects such a run unless the log shows a clean operating point and each `.ic` node began within 5 mV of its setting. The start-up, bias, open-pin and sequencing runs still ramp their supplies.
- Each run keeps its window: 20 us at 300 uA, 35 us at 10 uA (two skip cycles at ff_hot), 90 us with no load, 16 us of switching, 36, 12 and 36 us in the load step, 7.5 us a test mode.
- The bias-absent run is the first 30 us of the late-bias run.
- The static trips take a coarse sweep at 5 mV and a fine one at the old step around it.
- The model's latency deck steps at 0.5 ns, which reads each latency within 0.1 ns of the 0.2 ns run in 40 % of the time.
- The model's worst ripple at typical comes from the model bench's own fit, and `model_spread` runs at ff_cold alone.
- Every rail run uses KLU, and the rail's and the bench load's switch fingers are kit devices with m (exact: the regulation figures at tt, 3.6 V, 300 uA matched to five digits).

The tester clock's points along each rising edge (note flop_race_in_transient) cost part of this back: about 40 % more time points and about 10 to 30 % more CPU in a rail run.

## Runs

The first clean-clone CI of these changes (341924f) passed the spec rows but took 1844 s and 12,559 CPU seconds, and two faults could not apply their patch to the folded sense layout. The test-mode, switching, start-up and sequencing runs were then cut to their windows, the pump's fingers merged and the model's latency step relaxed. The second (ad7d40d) printed SIGNOFF PASS for both configurations in 1740 s with 11,827 CPU seconds (bash `times` at the end of `.ci/run`), and a third on 43da2c3 printed the same figures in 1673 s with 11,182 CPU seconds. The CPU seconds of a run move by several percent with the way the runs happen to overlap.

CPU seconds by bench in that run, summed over its runs: ngspice's analysis time for the deck benches (printed as cpu_s by the post script), and wall time from the run folders for the command benches (each runs two ngspice jobs at once). Before is the tool notes' measurement on 46492f6. Both were taken with about eight runs sharing the 8 cores, which raises a run's CPU time by up to 75 % over the same run alone.

| Bench | Runs | Before | After | Slowest run after |
|---|---|---|---|---|
| regulation | 21 | 4937 | 3068 | 200 (tt, 3.0 V, 300 uA) |
| switching | 8 | 2259 | 877 | 153 (ss_cold, 3.0 V) |
| startup | 12 | 2146 | 1387 | 176 (ff_cold, 3.0 V) |
| trip_search | 4 | 1971 | 1201 (wall) | 315 (ff_hot) |
| load_step | 4 | 1601 | 1536 | 418 (ff_cold) |
| test_modes | 4 | 1595 | 876 | 245 (ss_cold) |
| startup_bias | 4 | 1573 | 681 | 182 (ss_cold, 3.6 V) |
| open_pins | 4 | 797 | 612 | 180 (ss_cold) |
| sequencing | 2 | new | 516 | 282 (ss_cold) |
| yield | 1 | 674 | 150 (wall, two jobs) | |
| phase_skew | 34 | 635 | 371 (wall) | 17 |
| trip_static | 34 | 446 | 113 (wall) | 4 |
| model | 1 | 406 | 198 (wall, two jobs) | |
| model_spread | 1 | new | 72 (wall, two jobs) | |
| model_mean | 1 | 98 | 53 (wall, two jobs) | |
| faults | 4 | 685 | 61 (wall) | |

The load step saved little, because its three windows (36, 12 and 36 us) hold most of its 93 us and the clock points cost about what the ramp did. The budget leaves little room: 11,827 of 12,000 CPU seconds, so the drawn power stage will need more of these cuts.

## With the power stage drawn

The first CI with the pump, the output capacitor and the phase generator extracted took 14,866 CPU seconds (15806f6). The couplings of the phase generator's extraction made every pumping run a third to two thirds slower (note rail_extraction_cost). With the pump's fingers merged and those couplings grounded, the project's longest rail rows run first and the drawn blocks' own configurations on two jobs each, the CI on 07c8422 took 1713 s and 12,177 CPU seconds. Taking the sense core's static trip on a coarse and a fine sweep (the same 9.557 mV sigma) then cut its configuration's spec from 268 to 71 s, and the CI on bdb614d took 1736 s and 12,242 CPU seconds. Both are 1.5 to 2 % past the budget of 12,000. The start-up runs then ended 5 us earlier, 5.7 us after the slowest start-up reaches the window, and the CI on 86836b8 printed the same figures in 1336 s and 9,397 CPU seconds. Its regulation runs, which did not change, took 2191 CPU seconds against 2815 on bdb614d, so most of that drop is the host running faster and not the cut, and the margin under the budget is not settled.

CPU seconds by bench in the run on bdb614d, as in the table above (analysis time of the deck benches, wall time for the command benches):

| Bench | Runs | Sum | Slowest run |
|---|---|---|---|
| regulation | 21 | 2815 | 229 (tt, 3.3 V, no load) |
| startup | 12 | 1722 | 223 (ff_cold, 3.0 V) |
| load_step | 4 | 1323 | 361 (ff_cold) |
| trip_search | 4 | 1271 (wall) | 341 (ff_cold) |
| test_modes | 4 | 955 | 284 (ss_cold) |
| switching | 8 | 856 | 140 (ff_cold, 3.0 V) |
| open_pins | 4 | 624 | 190 (ss_cold) |
| startup_bias | 4 | 618 | 179 (ff_cold, 3.6 V) |
| sequencing | 2 | 599 | 345 (ss_cold) |
| phase_skew | 34 | 421 (wall) | 20 |
| model | 1 | 231 (wall, two jobs) | |
| yield | 1 | 162 (wall, two jobs) | |
| trip_static | 34 | 83 (wall) | 4 |
| model_spread | 1 | 79 (wall, two jobs) | |
| model_mean | 1 | 54 (wall, two jobs) | |

The drawn blocks' configurations took, in wall time on two jobs each: sense 71 s of spec and 13 s of faults, pump 57 s and 50 s, cout 68 s of drc and 26 s of spec, phase_gen 26 s of spec.
