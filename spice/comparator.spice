* Kahlift comparator

.subckt comparator VIN VSS TAPI VREF IBIAS OUT

* Bias mirrors
XMBD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for mirror accuracy
XMBM PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies 2 uA to the PMOS diode
XMPD PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS unit, 2 uA

* Tail, four units for 8 uA
XMT1 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide unit keeps Vdsat low for ss_cold headroom
XMT2 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT3 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT4 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Input pair, TAPI on the diode side
XMIA1 DIODE TAPI TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 4 x 22.4 um2 per side for 1.8 mV input sigma
XMIA2 DIODE TAPI TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMIA3 DIODE TAPI TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMIA4 DIODE TAPI TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMIB1 PRE VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMIB2 PRE VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMIB3 PRE VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMIB4 PRE VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78

* Mirror load, two units a side
XMLD1 DIODE DIODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 9.6 um2 unit trades load mismatch against PRE capacitance
XMLD2 DIODE DIODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLO1 PRE DIODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLO2 PRE DIODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Gain limit on PRE
* The triode device holds the preamp gain to 9 to 28 with a 7 to 13 MHz pole, so PRE recovers from a decision in well under 100 ns. It carries almost no current at balance, because PRE sits near the DIODE level there.
XMRG PRE VIN DIODE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.6 to 1.4 MOhm in triode

* Output stage
XMPU STAGE PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS unit, 2 uA
XMSN STAGE PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ one mirror unit, same current density

* Bias-loss leaker
* The leaker pulls STAGE low when the bias is absent, so OUT reads above and the pump stays masked. Its gate comes from a diode fed from VIN through a long stack, so it runs without the bias and stays saturated, which keeps both its conductance and its channel capacitance off STAGE.
XMKR1 VIN VIN KR1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 x 20 um sets the leaker reference
XMKR2 KR1 VIN KR2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKR3 KR2 VIN KG VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKD KG KG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKL1 STAGE KG KS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 in series copy a quarter of the reference
XMKL2 KS1 KG KS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKL3 KS2 KG KS3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKL4 KS3 KG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wire loads on the stack nodes
* The stack nodes carry femtoamps, so without their wire capacitance the transient solution can spike
* them far above VIN while the supply ramps.
CW_KR1 KR1 VSS 1f
CW_KR2 KR2 VSS 1f
CW_KS1 KS1 VSS 1f
CW_KS2 KS2 VSS 1f
CW_KS3 KS3 VSS 1f

* Output inverter
XMOP OUT STAGE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W keeps STAGE light, long L limits crowbar current
XMON OUT STAGE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
