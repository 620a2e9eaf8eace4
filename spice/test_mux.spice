* Kahlift test multiplexer

.subckt test_mux VIN VSS TAPI TAP EN ENB

* Transmission gate
XMN TAPI EN TAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x min L cuts off-leakage at 125 C
XMP TAPI ENB TAP VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x NMOS width for the 1.2 V tap

.ends test_mux
