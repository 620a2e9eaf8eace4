# Routed control logic in the rail

## Symptom

The rail benches and the gate-level logic benches ran a netlist of ctrl that Yosys wrote from `rtl/ctrl.sv` on its own: seven cells and 118 transistors, with CLK straight into the flip-flop and the clock gate. The stock flow synthesised the same RTL again and added port buffers, a clock tree and a hold buffer, so the block that would be drawn held 20 to 21 cells and 278 to 286 transistors that no simulation had run. The paths from CLK to GCLK and from ABOVE to the sample were never simulated as routed.

## Cause

`make ctrl` and `make flow` each started from the RTL. Nothing tied the netlist in `build/ctrl/` to the flow's run.

## Fix

`make ctrl` now runs the flow and netlists its routed block. After the final report, `scripts/flow.sh` writes `6_final_pg.v` from `6_final.odb` with every supply pin and with the fill and tap cells, which `6_final.v` leaves out. Yosys reads that file against the kit's power-aware black boxes without changing it (`scripts/synth_ctrl.tcl`), and `scripts/netlist_ctrl.py` writes `build/ctrl/ctrl.spice` and `build/ctrl/ctrl_cells.spice` from it. Both Verilog files are copied into `build/ctrl/` (`ctrl_routed.v` for Icarus, `ctrl_routed_pg.v` for the netlister), and `make -s flow_report` fails unless the copies equal the run's own files, so the flow bench and the rail read the same run.

The netlister stops on a cell that the kit's SPICE library does not hold, on a pin that is open or not in the kit's subcircuit, on a constant, and on a supply pin that is not on its rail (VPWR and VPB on VDD, VGND and VNB on VSS). A cell with power pins of its own, such as KAPWR, therefore stops it. Fill and tap cells hold no device, so they are counted and left out. Decap and antenna-diode cells hold devices and are netlisted.

| Cell | Count | Role |
|---|---|---|
| clkbuf_8 | 5 | clock tree, two branches (clock gate and flip-flop) |
| clkdlybuf4s25_1 | 8 | port buffers on ABOVE, RESET_N, TEST1, TEST0, GCLK, EN_A, EN_B, MUX_EN |
| dfrtn_1, dlclkp_2 | 1 each | sample flip-flop, clock gate |
| buf_8 | 1 | CMP driver |
| nor2b_4, nor3b_2, nand2_1, nand2b_1 | 1 each | test decoder and gate enable |

Note that the net names `sample` and `enable` survive the flow, so the block bench still probes `xctrl.sample` and `xctrl.enable`. The flip-flop is now `Xsample__DFF_NN0_`, and the flow's own nets (`net1` for ABOVE after its port buffer) can be renamed by any later run, so no bench should save them.

## Slow-corner model bin

The first routed netlist held one dlygate4sd3_1, a hold buffer on RESET_N. Its two 0.42/0.5 um pfet_01v8_hvt devices fall in a model bin (phighvt_model.46) that ngspice 45 rejects at the ss corner at -40, 27 and 125 C ("Fatal: Dsub is negative", "Pclm is not positive"), so the ctrl block bench at ss_cold aborted before its first time step, and so would every rail bench at ss_cold. A single op run of every transistor size in the kit's hd SPICE library at ss, -40 C found no other size that fails. `flow/ctrl/config.mk` adds dlygate4sd3_1 to the cells that the flow must not use. Hold repair then needs no buffer (hold slack 0.482 ns at slow and 0.126 ns at fast), and the port buffers became clkdlybuf4s25_1.

## Cost

The extra cells cost simulation time. `signoff sim signoff/kahlift.toml startup --corner tt` (three VIN points, one core, CMP at 1 pF in both) took 787 s of CPU on the first routed netlist (286 transistors) against 453 s on the old one, run side by side on this machine. The clock tree is the largest part (100 transistors), then the port buffers (64).

The start-up figures were 8.70, 6.60 and 5.30 us at VIN 3.0, 3.3 and 3.6 V against 8.70, 5.50 and 5.30 us, with VOUT the same within 1 mV at 9 us and at its peak. The step at 3.3 V does not come from the logic. In both runs GCLK stays at 0 V through the supply ramp, while the clock's level shifter follows VIN until its latch resolves near 0.96 us, and BOTA follows it up. BOTA peaked at 1.61 V in the old run and at 1.74 V in the new one, so only the new run crossed half VIN and counted a pulse before reset release. The start-up measurement takes that lone pulse as the first burst, so the whole start-up burst (8.1 to 14.6 us) became one skip cycle and the settle time moved to its end.
