# Precharge diode injects into the substrate

## Symptom

The precharge diode was `sky130_fd_pr__diode_pd2nw_11v0`, a p+ diffusion in an n-well on VOUT. Its kit model is a plain junction, so every rail bench showed only the load current flowing from VIN to VOUT while reset was held. The block bench `benches/blocks/precharge_pnp.sp` models the same 4600 um^2 emitter as 398 of the kit's vertical PNPs (`sky130_fd_pr__pnp_05v5_W3p40L3p40`) with the collector on the substrate. With 300 uA of load (`make precharge_pnp`) it gives these figures.

| Corner | VIN | VIN current | Into the substrate | Beta |
|---|---|---|---|---|
| tt, 27 C | 3.3 V | 4.72 mA | 93.6 % | 14.7 |
| ss, -40 C | 3.0 V | 3.89 mA | 92.3 % | 12.0 |
| ff, 125 C | 3.6 V | 6.26 mA | 95.2 % | 19.9 |

## Cause

A p+ diffusion in an n-well on the p-substrate is the emitter-base junction of the vertical PNP. Only the base current reaches VOUT, and the collector current goes to the substrate, so VIN supplies 13 to 21 times the load current for as long as reset is held.

## Fix

The precharge junction is now `sky130_fd_pr__diode_pw2nd_11v0` (n+ cathode on VOUT in a p-well on VIN, 4900 um^2), in an isolated p-well inside the deep n-well on VIN that also holds the charge switches. Its parasitic NPN has its emitter on VOUT and its collector in the deep n-well on VIN, so no current reaches the substrate. It keeps `rs_int=0` for the reason in the note on the precharge diode stall. The drop at 300 uA is 0.54 V at tt, 0.63 V at ss and 0.40 V at ff, so start-up begins higher than before (2.37 V against 2.11 V at ss_cold, VIN 3.0 V) and VIN draws 0.31 mA in reset. The deep n-well's junction to the substrate is in the netlist as `sky130_fd_pr__model__parasitic__diode_ps2dn`. The p-well to deep n-well junction is left out because its kit model has a fixed series resistance of about 1.6e-13 ohm at this area that stalls every transient, and both of its ends sit on VIN.
