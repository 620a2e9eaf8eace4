* level_down VIN to VDD level shifter

.subckt level_down VDD VIN VSS IN OUT

* First inverter
* With IN at VIN the PMOS gate sits above its source, which only turns it off harder.
XM1P mid IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x NMOS for a mid-rail trip
XM1N mid IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Second inverter
XM2P OUT mid VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x NMOS for equal edges
XM2N OUT mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends level_down
