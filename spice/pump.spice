* Kahlift charge pump

.subckt pump VIN VOUT BOTA BOTB VSS

* Charge switches
* A switch's fingers are one kit device with m, which scales its current and
* junctions exactly and keeps the rail runs short; the layout draws each finger.
* Each switch sits in its own p-well at VIN inside a deep n-well at VIN. The drain
* junction to that p-well is left to clamp a top plate that starts a charge phase
* below VIN, which holds the switch gate-to-drain voltage near VIN plus 0.8 V.
XN1 TOPA TOPB VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ 4x10 um as one kit device with m=4, about 100 ohm at Vgs 2.3 V
XN2 TOPB TOPA VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ same as N1

* Output switches
XP1 TOPA TOPB VOUT WELLA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 $ 6x20 um as one kit device with m=6, about 100 ohm at Vsg 2.3 V
XP2 TOPB TOPA VOUT WELLB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 $ same as P1

* Well selectors
XSA1 TOPA VOUT WELLA WELLA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only charges the well capacitance
XSA2 VOUT TOPA WELLA WELLA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XSA1
XSB1 TOPB VOUT WELLB WELLB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XSA1
XSB2 VOUT TOPB WELLB WELLB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XSA1

* Flying capacitors
* Bottom plate (c1, met3) on BOTA or BOTB, top plate (c0) on TOPA or TOPB.
XCFA_1 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5x 5.03 pF, 25 pF a branch
XCFA_2 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCFA_3 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCFA_4 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCFA_5 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCFB_1 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5x 5.03 pF, 25 pF a branch
XCFB_2 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCFB_3 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCFB_4 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCFB_5 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Precharge device
* Gate, drain and body on VIN, source on VOUT, in an isolated p-well on VIN inside
* the switches' deep n-well. Below VIN the channel and the source junction both
* conduct, and the junction's NPN collects into the deep n-well on VIN. Above VIN
* the gate sits at the source and the junction is reversed, so it is off. A kit
* junction diode is not used here, because ngspice 45 steps the forward sidewall
* charge of pw2nd_11v0 and stops the start-up transient.
XMPRE VIN VIN VOUT VIN sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 $ 20x20 um as one kit device with m=20, 0.59 V at 300 uA (tt), 0.68 V at ss -40 C
.ends pump
