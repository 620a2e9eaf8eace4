* level_up VDD to VIN level shifter

.subckt level_up VDD VIN VSS IN OUT OUTB

* Input complement and true copy on VDD
* Both pull-downs are driven through one inverter each, so the rising and
* falling paths carry the same delay and the clock keeps its duty cycle.
XMIP inb IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x NMOS, 0.5 V overdrive at ss cold
XMIN inb IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP int inb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x NMOS, 0.5 V overdrive at ss cold
XMTN int inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pull-downs
XMDA side_a int VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10x latch PMOS, 0.65 V overdrive
XMDB side_b inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10x latch PMOS, 0.65 V overdrive

* Cross-coupled latch
XMLA side_a side_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, yields to the pull-down
XMLB side_b side_a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, yields to the pull-down

* Output buffers on VIN
XMOP OUT side_a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x NMOS for equal edges
XMON OUT side_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP OUTB side_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x NMOS for equal edges
XMBN OUTB side_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends level_up
