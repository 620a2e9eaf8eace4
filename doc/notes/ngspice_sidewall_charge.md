# Precharge junction stalls the pump bench at one crossing

## Symptom

`make crossings` ran the pump's open-loop bench at ss, -40 C with poly and MIM high and VIN 3.0 V. The run stopped at 2.98 us with "Timestep too small", naming node `ckin`. The same bench ran at every other corner and crossing, and it ran at this crossing with the old p+ to n-well precharge diode. `.option method=gear`, `xmu=0.3`, `reltol=1e-4` and a series resistance on the junction did not clear it.

## Cause

The n+ to p-well precharge junction (`sky130_fd_pr__diode_pw2nd_11v0`, 4900 um^2, 280 um) holds a step of +7.2 fC in its stored charge at 0.18 V of forward bias, which is half of the sidewall's built-in potential at -40 C. ngspice 45 computes the forward-biased sidewall charge with the bottom wall's coefficient F1 (from pb and mj) instead of the sidewall's (from php and mjsw). Here the two are 0.449 and 0.182, with 26.9 fF of zero-bias sidewall capacitance. The capacitance stays continuous, so only the charge steps. When VIN minus VOUT fell through 0.18 V just after the clock started, the junction current rang by up to 0.1 mA at every time step around a true current of 0.13 uA, and Newton stopped converging. The node named in the message is only the first one to miss its tolerance. Nothing in the circuit breaks down or latches. The old p+ to n-well card has the same error with the opposite sign (-3.1 fC at 0.50 V), which still leaves a solution. Whether a run fails depends on where a time point lands near the step, so passing runs at the other corners do not prove the step absent (at tt it is +6.0 fC at 0.147 V).

## Fix

The junction is replaced by a g5v0d10v5 NMOS in the same isolated p-well (`XMPRE_1` to `XMPRE_20` in `spice/pump.spice`, 20 x 20/0.5 um), with gate, drain and body on VIN and source on VOUT. While VOUT is below VIN its channel and its BSIM4 source junction both conduct, and above VIN it is off with the junction reversed. BSIM4's junction charge has no such step, and LVS can match the transistor as drawn, which a two-diode equivalent could not. With it the pump's open-loop bench runs to its end at every crossing, this one included (579 uA of capability at 3.0 V in the open-loop bench there). At 300 uA it drops 0.59 V at tt, 0.68 V at ss, -40 C and 0.43 V at ff, 125 C, against 0.54, 0.63 and 0.40 V for the junction.
