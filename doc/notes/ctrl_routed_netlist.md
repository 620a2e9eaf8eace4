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
| buf_1 | 4 | input buffers on ABOVE, RESET_N, TEST1, TEST0 |
| clkdlybuf4s50_1 | 1 | hold buffer on TEST0 |
| dfrtn_1, dlclkp_2 | 1 each | sample flip-flop, clock gate, both on the CLK pin |
| buf_8 | 1 | CMP driver |
| nor2b_4, nor3b_2, nand2_1, nand2b_1 | 1 each | test decoder and gate enable |

The block holds 10 cells and 138 transistors. The first routed netlist held 20 cells and 278 transistors (see the section on the clock tree and port buffers).

Note that the net names `sample` and `enable` survive the flow, so the block bench still probes `xctrl.sample` and `xctrl.enable`. The flip-flop is now `Xsample__DFF_NN0_`, and the flow's own nets (`net1` for ABOVE after its port buffer) can be renamed by any later run, so no bench should save them.

## Slow-corner model bin

The first routed netlist held one dlygate4sd3_1, a hold buffer on RESET_N. Its two 0.42/0.5 um pfet_01v8_hvt devices fall in a model bin (phighvt_model.46) that ngspice 45 rejects at the ss corner at -40, 27 and 125 C ("Fatal: Dsub is negative", "Pclm is not positive"), so the ctrl block bench at ss_cold aborted before its first time step, and so would every rail bench at ss_cold. A single op run of every transistor size in the kit's hd SPICE library at ss, -40 C found no other size that fails. `flow/ctrl/config.mk` adds dlygate4sd3_1 to the cells that the flow must not use. Hold repair then needs no buffer (hold slack 0.482 ns at slow and 0.126 ns at fast), and the port buffers became clkdlybuf4s25_1.

## Cost

The extra cells cost simulation time. `signoff sim signoff/kahlift.toml startup --corner tt` (three VIN points, one core, CMP at 1 pF in both) took 787 s of CPU on the first routed netlist (286 transistors) against 453 s on the old one, run side by side on this machine. The clock tree is the largest part (100 transistors), then the port buffers (64).

The start-up figures were 8.70, 6.60 and 5.30 us at VIN 3.0, 3.3 and 3.6 V against 8.70, 5.50 and 5.30 us, with VOUT the same within 1 mV at 9 us and at its peak. The step at 3.3 V does not come from the logic. In both runs GCLK stays at 0 V through the supply ramp, while the clock's level shifter follows VIN until its latch resolves near 0.96 us, and BOTA follows it up. BOTA peaked at 1.61 V in the old run and at 1.74 V in the new one, so only the new run crossed half VIN and counted a pulse before reset release. The start-up measurement takes that lone pulse as the first burst, so the whole start-up burst (8.1 to 14.6 us) became one skip cycle and the settle time moved to its end.

## Clock tree and port buffers

The first routed netlist spent 100 of its 278 transistors on clock buffers and 64 on port buffers. The tree builder treats the clock gate as a macro sink and the flip-flop as a register sink, so it built a tree for each, two clkbuf_8 deep, behind a fifth clkbuf_8, although CLK has only these two sinks. The flow also put a clkdlybuf4s25_1 on every input and output.

`flow/ctrl/cts.tcl` now names CLK as a net that the tree builder skips, so the CLK pin drives the clock gate and the flip-flop directly. Its slew at both sinks is the 1.00 ns input transition of the constraints, against 1.50 ns. `flow/ctrl/config.mk` buffers the inputs alone, each with a buf_1, and the outputs drive level_up without a buffer. Hold repair then adds one clkdlybuf4s50_1 on TEST0.

The inputs must keep a buffer. With no port buffer at all (`DONT_BUFFER_PORTS = 1`) the route from the ABOVE pin to the flip-flop needs an antenna diode, and the flow adds a diode_2 there. The kit's SPICE library gives that diode `area=4.347e+11 perim=2.64e+06` with no unit suffix, where its transistor lines carry the `u` that ngspice needs, and `build/ctrl/ctrl_cells.spice` copies the line as it is. That file is included ahead of the run's own cell copies (which hold `area=0.4347 perim=2.64`), so ngspice keeps its subcircuit, simulates a junction far larger than the drawn one, and ABOVE stays at 0 V. In `signoff sim signoff/kahlift.toml startup --corner ss_cold --at vdd=3.0` the comparator's output in the VIN domain went high at the trip, ABOVE never left 0 V, the pump never skipped and VOUT rose past 5.2 V, so the start-up measurement failed ("the cycle mean never settled inside the window"). With a buf_1 next to each input pin the route needs no diode. The block with no clock tree and no port buffers held 130 transistors, and a clock tree of clkbuf_2 with no port buffers held 176, both with that diode on ABOVE.

The block's flow figures, from `make -s flow_report`, and the logic bench, from `make logic`:

| Figure | First routed netlist | This netlist |
|---|---|---|
| Transistors | 278 | 138 |
| Route violations | 0 | 0 |
| Setup slack, slow and fast | 41.01 and 40.44 ns | 40.63 and 40.42 ns |
| Hold slack, slow and fast | 0.482 and 0.126 ns | 0.585 and 0.106 ns |
| Slew, load and fanout violators | none | none |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 |

The CPU time of one whole-rail bench point, each measured with `time` on `signoff sim` with its own `--out` folder, two runs at a time on this machine:

| Bench | First routed netlist | This netlist | Cut |
|---|---|---|---|
| `startup --corner ss_cold --at vdd=3.0` | 262 s (320 s in a second run, under a heavier load) | 197 s | 25 % |
| `regulation --corner tt --at vdd=3.6 --at iload=300u` | 330 s | 182 s | 45 % |

The rail's figures agree. The start-up time is 10.30 us in both at ss_cold, 3.0 V (both measured by the same post script), with the cycle means after 18.3 us within 5 mV and the peak within 0.2 mV. At tt, 3.6 V and 300 uA the mean output is 4.9861 V against 4.9859 V, the ripple 126.7 mV against 126.6 mV and the efficiency 63.43 % against 63.55 %. These runs simulate the extracted sense core and every other block as its schematic.
