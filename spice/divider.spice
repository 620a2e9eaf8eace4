* Kahlift divider

.subckt divider VOUT TAPI VSS

* Upper string, 22 units
XRU1 VOUT UP1 VSS sky130_fd_pr__res_high_po w=1 l=103.5 $ 34 kOhm unit, 0.2% mismatch each
XRU2 UP1 UP2 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU3 UP2 UP3 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU4 UP3 UP4 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU5 UP4 UP5 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU6 UP5 UP6 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU7 UP6 UP7 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU8 UP7 UP8 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU9 UP8 UP9 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU10 UP9 UP10 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU11 UP10 UP11 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU12 UP11 UP12 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU13 UP12 UP13 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU14 UP13 UP14 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU15 UP14 UP15 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU16 UP15 UP16 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU17 UP16 UP17 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU18 UP17 UP18 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU19 UP18 UP19 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU20 UP19 UP20 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU21 UP20 UP21 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRU22 UP21 TAPI VSS sky130_fd_pr__res_high_po w=1 l=103.5

* Lower string, 7 units
XRL1 TAPI DN1 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRL2 DN1 DN2 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRL3 DN2 DN3 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRL4 DN3 DN4 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRL5 DN4 DN5 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRL6 DN5 DN6 VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRL7 DN6 VSS VSS sky130_fd_pr__res_high_po w=1 l=103.5

* End dummies, no current
XRDU VOUT VOUT VSS sky130_fd_pr__res_high_po w=1 l=103.5
XRDL VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=103.5

* Feed-forward capacitor
* The tap carries about 75 fF of comparator input, 25 fF of wire and the lower string's 78 fF of poly capacitance, and the upper string adds 250 fF of its own along its length. A lumped 7/22 of the lower side would be 57 fF. The 100 fF here was chosen from step responses, and it brings a fast step to the tap at 1.2 times its final share after 10 ns and 0.9 times after 100 ns.
* The met3 bottom plate (c1) goes on VOUT, so its substrate capacitance does not load the tap.
XCFF TAPI VOUT sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF

* Estimated wire load
CWIRE TAPI VSS 25f $ divider to comparator and test_mux

.ends divider
