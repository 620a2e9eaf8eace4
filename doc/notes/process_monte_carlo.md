# Process spread of the trip

## Symptom

The trip yield took its process term as a third of the larger of the ss and ff shifts of the trip, a basis that nothing in the kit states. The kit's own process Monte Carlo (the `mc` section of its library, `MC_PR_SWITCH=1`) was then tried on the trip sample at typical. Ten to twenty seeds gave a trip sigma of about 6 mV, and the divider ratio moved by up to 0.27 % from sample to sample, although the 29 units are one material at one width and a global shift of the sheet resistance cannot change their ratio.

## Cause

Under ngspice 45 the process switch moves the divider's ratio, so at least one of the kit's global terms written with AGAUSS is drawn again for each instance that uses it, and the switch acts as a second mismatch. Which term does it was not traced. The g5v0d10v5 thresholds are not drawn at all: their `_mc` parameters are held at zero, and the kit gives their sigmas (10 mV NMOS, 20 mV PMOS) only in the Spectre statistics block of `models_global.spice`, which ngspice reads as a comment. The terms written with GAUSS around a nominal of zero, such as the res_high_po sheet resistance, stay at zero.

## Fix

The yield bench reads the sigmas of the two g5v0d10v5 thresholds from that statistics block and steps each by one sigma either way for every device of its kind at once. The process sigma is the root sum of the two half differences, about 0.16 mV at typical, because the input pair and the mirror move together and the divider's ratio does not move. sw_polycd and sw_activecd are left out: a `.param` step of 50 nm in either left the trip and the ratio unchanged to six digits, so the step is not known to reach the model cards. The bench fails if a threshold step leaves the trip unchanged. The kit's process switch is still run for ten seeds and printed, marked as not used, and the four transistor corners are printed beside it for reference (ss +0.54, ff -0.84, sf -0.31 and fs +0.10 mV at typical supply and temperature).
