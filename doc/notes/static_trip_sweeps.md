# Static trip sweeps and Newton at ff_cold

## Symptom

The static sweep of the trip search forces the whole rail through its VOUT pad with reset held and sweeps it from 4.82 to 5.12 V in 1500 points of 0.2 mV. At ff_cold it needed dynamic gmin stepping at 794 of those points, and the bench took 778 CPU seconds against 273 at tt, where it needed none (`signoff sim -j 1 signoff/kahlift.toml trip_search` on commit 46492f6, at ff_cold and at tt). The sense-only decks show the same on a smaller scale. The nominal run of `trip_static` at tt needed gmin stepping at 246 of its 3200 points.

## Cause

The sign-off runs ngspice with HSPICE compatibility (`ngbehavior=hsa` in the `.spiceinit` that signoff writes). In that mode ngspice 45 solves every point of a `dc` sweep as a fresh operating point from the junction initial guesses, and does not start Newton from the previous point. Two small runs show it. A pair of cross-coupled inverters, swept up and then down, keeps its state in each direction without the mode, but with it both directions land on the same solution, the metastable midpoint at mid-supply. The nominal `trip_static` deck at tt, run by hand with that `.spiceinit` and then without `ngbehavior=hsa`, took 9.6 against 0.9 CPU seconds and needed gmin stepping at 246 points against none. Both runs gave the same trip, 4969.62 mV.

The node that keeps Newton from settling after such a cold start is TAIL, the common source of the preamp in the sense core (`xdut.xsense.tail`). This was found with `op` at fixed forcing levels, with `optran 1 0 0 0 1u 0` and `option gminsteps=0 srcsteps=0`, so that a failed point prints ngspice's last node voltages and marks the ones still moving.

- With the sense core, level_down and the mux alone at ff_cold, as in `trip_static`, 20 of 26 levels from 4.85 to 5.10 V failed. Every failure marked TAIL, PRE, DIODE, T2, NB, STAGE and the leaker's KS1 to KS3, and TAIL still moved by up to 0.8 V between the last two iterations.
- Moving the leaker off STAGE still left 20 of 26 failing.
- A `.nodeset` on TAIL, PRE or DIODE alone made all 18 levels from 4.93 to 5.10 V converge in plain Newton. A nodeset on T2, NB or STAGE left all 18 failing.
- On the whole rail at ff_cold, 11 of 16 levels from 4.82 to 5.12 V failed, with the same nodes marked. At 5.00 V, TAIL read 35.1 V and then 0.61 V in the last two iterations. A nodeset on TAIL at 2.2, 2.44 or 2.7 V made all 16 converge. One on PRE left three failures, and those stopped at the sampling flip-flop's output (`xdut.xctrl.sample`), which reset holds low.

The cause lies in the simulator, not the circuit. The operating point is unique. The sense path has no positive feedback, and the logic's state is set by reset and by the clock's low level. At six levels from 4.90 to 5.05 V, the gmin-stepped and the nodeset solutions of the whole rail agree within 52 uV on ABOVE, TAIL, STAGE and CMP. Swept up and then down from 4.955 to 4.975 V at 0.2 mV, the whole rail at ff_cold crosses at the same level both ways, with and without the compatibility mode. TAIL is fed by a current source and drains into a pair in weak inversion, so Newton overshoots it from a cold guess and the device limiting brings it back too slowly for the iteration limit.

## Fix

Each static trip is now found by a coarse sweep at 5 mV and then a fine sweep at the old step, from 10 mV below to 10 mV above the coarse crossing, on the grid of the old sweep. That is `trip_static.sp` and `benches/model/trip_sample.sp` inside their control blocks, and `kahlift/trip_search.py` in its driver. Because every point is a fresh operating point, the fine sweep can not rely on the coarse one's state. It starts at least one coarse step below the last coarse point that read low, and it stops with an error if the decision is already high at its first point. Each measure is preset to -1 and checked, and a missing crossing ends the run with an error.

| Bench, corner | Trip before | Trip after | CPU s before | CPU s after |
|---|---|---|---|---|
| trip_static, tt, 31 runs | 4969.62 mV, sigma 10.42155 mV | the same, every run to 1 uV | 319 | 71 |
| yield, tt, 79 runs | trip_v of every run | the same to 1 uV, ratio the same | 919 | 194 |
| trip_search, tt | 4969.70 mV | 4969.70 mV, search figures unchanged | 273 | 206 |
| trip_search, ff_cold | 4966.10 mV, 794 gmin steppings | 4966.10 mV, 108 gmin steppings, search figures unchanged | 778 | 523 |

The figures come from `/usr/bin/time` around `signoff sim -j 2 signoff/kahlift.toml trip_static --corner tt`, `signoff sim -j 3 signoff/kahlift.toml yield --corner tt` and `signoff sim -j 1 signoff/kahlift.toml trip_search` at tt and ff_cold, on commit 46492f6 before and on the changed files after. The fine sweep sits around the crossing, where most of the remaining gmin stepping happens, so a 5 mV coarse step with a 20 mV fine window costs less than a 10 mV step with a 40 mV window (2.0 against 2.9 CPU seconds for the nominal `trip_static` run). At ff_cold most of what remains of the trip search is its transient, which this change leaves as it was.

A nodeset on TAIL would remove the stepping from the whole rail, but it ties the bench to a net inside the drawn core, so it is not used. The compatibility mode belongs to the sign-off setup and is kept. It also changes how the netlist is read, not only how the sweep is solved. Without it, the whole rail's static sweep at ff_cold ran in 4.1 CPU seconds with no stepping, but crossed at 4964.9 mV instead of 4966.1 mV, so a run outside the mode is no substitute.

`benches/model/sense_static.sp` keeps its single sweep. The model reads the preamp gain from the slope of PRE along it and the divider current at 5.0 V, and the run costs 4.3 CPU seconds at tt with its noise analysis, so little time is at stake.
