# Precharge diode stalls the transient

## Symptom

The first open-loop run of `benches/blocks/pump_open_loop.sp` stopped advancing at about 10 ps of simulated time, with steps near 1 fs. The initial operating point also reported about 0.9 mA from the supply, while the same circuit driven from an ideal VIN source drew only the load current and ran normally.

## Cause

The kit subcircuit `sky130_fd_pr__diode_pd2nw_11v0` sets its series resistance as `rs_int = 600e-12`, and the diode model divides it by the area. At the precharge diode's 4600 um^2 this leaves about 1.3e-13 ohm between the anode and an internal node. With VIN supplied through the 0.5 ohm source resistance, the matrix has a 1e13 spread in conductance, and the time-step control collapses. A lone diode with a 0.5 ohm source and a 2 nF load reproduces the stall.

## Fix

The instance in `spice/pump.spice` passes `rs_int=0`, as the kit's own `sky130_fd_pr__diode_pd2nw_05v5_esd_v5` does for the same subcircuit. The removed resistance is far below any wiring resistance, so the diode's forward curve is unchanged (100 uA at 0.744 V at tt in both cases). You should keep the override if the diode is resized or replaced by another instance of the same kit subcircuit.
