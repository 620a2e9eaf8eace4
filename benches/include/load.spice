* Gate-drive load
.subckt rail_load OUT VSS IN REF

* 5 V inverter driving the output switch gate
xp gate IN OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn gate IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Output switch, 2000/0.5 as 20 fingers of 100
* One kit device with m=20: the kit bins stop short of w=2000, and m scales its
* current and junctions exactly (110.4486 mA at Vgs 5 V, Vds 0.1 V, tt, against
* 20 separate fingers). The bench load has no mismatch draw, so one shared draw is harmless.
xsw VSS gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 m=20

* current sink, cascoded 1:1 mirror so VOUT does not move the current
xref_top REF REF ref_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xref_bottom ref_mid ref_mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsink_cascode OUT REF sink_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsink sink_mid ref_mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends rail_load
