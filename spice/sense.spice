* Kahlift sense core

.subckt sense VOUT VIN VSS VREF IBIAS TAPI OUT

* Upper string, 22 units
XRU1 VOUT UP1 VSS sky130_fd_pr__res_high_po w=1 l=103.5 $ 34 kOhm unit, about 0.35% mismatch each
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

* Second stage
* A PMOS pair compares PRE with DIODE, which is PRE's level at balance, so the stage has no offset of its own beyond mismatch, and that is divided by the preamp's gain. Its devices are several times shorter than a mirror unit, so it has several times the transconductance, which cuts the loop latency. Smaller devices (w=2 l=1 and w=0.5 l=1) were faster but raised the trip sigma from 9.5 to 11.5 mV over 300 samples, so these areas are kept.
XMS1 T2 PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two PMOS units, 4 uA
XMS2 T2 PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSA STAGE PRE T2 T2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB NB DIODE T2 T2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS STAGE NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias-loss leaker
* The leaker pulls STAGE low when the bias is absent, so OUT reads above and the pump stays masked. Its gate comes from a diode fed from VIN through a long stack, so it runs without the bias and stays saturated, which keeps both its conductance and its channel capacitance off STAGE.
* The inner stack nodes carry femtoamps and need about 1 fF each, or the transient spikes them far above VIN while the supply ramps. The layout gives each one its own diffusion and a metal strap instead of shared diffusion, and KS2 crosses the leaker's fold on a diffusion bar.
XMKR1 VIN VIN KR1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 x 20 um sets the leaker reference
XMKR2 KR1 VIN KR2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKR3 KR2 VIN KG VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKD KG KG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKL1 STAGE KG KS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 in series copy a quarter of the reference
XMKL2 KS1 KG KS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKL3 KS2 KG KS3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKL4 KS3 KG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverter
XMOP OUT STAGE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W keeps STAGE light, long L limits crowbar current
XMON OUT STAGE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense
