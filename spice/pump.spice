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

* Estimated wire loads
CWA BOTA VSS 0.16p
CWB BOTB VSS 0.16p

* Output capacitor
XCO_1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 100x 20.06 pF, 2.0 nF
XCO_2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_21 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_22 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_23 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_24 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_25 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_26 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_27 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_28 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_29 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_30 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_31 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_32 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_33 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_34 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_35 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_36 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_37 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_38 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_39 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_40 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_41 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_42 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_43 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_44 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_45 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_46 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_47 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_48 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_49 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_50 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_51 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_52 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_53 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_54 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_55 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_56 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_57 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_58 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_59 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_60 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_61 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_62 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_63 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_64 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_65 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_66 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_67 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_68 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_69 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_70 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_71 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_72 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_73 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_74 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_75 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_76 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_77 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_78 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_79 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_80 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_81 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_82 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_83 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_84 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_85 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_86 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_87 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_88 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_89 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_90 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_91 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_92 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_93 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_94 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_95 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_96 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_97 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_98 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_99 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCO_100 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* Precharge device
* Gate, drain and body on VIN, source on VOUT, in an isolated p-well on VIN inside
* the switches' deep n-well. Below VIN the channel and the source junction both
* conduct, and the junction's NPN collects into the deep n-well on VIN. Above VIN
* the gate sits at the source and the junction is reversed, so it is off. A kit
* junction diode is not used here, because ngspice 45 steps the forward sidewall
* charge of pw2nd_11v0 and stops the start-up transient.
XMPRE VIN VIN VOUT VIN sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 $ 20x20 um as one kit device with m=20, 0.59 V at 300 uA (tt), 0.68 V at ss -40 C

* Deep n-well junction
* One deep n-well on VIN holds the p-wells of N1, N2 and the precharge device,
* all on VIN, so its p-well junctions sit at zero bias and are left out. The
* kit's parasitic_diode_pw2dn has a fixed series resistance with no override,
* about 1.6e-13 ohm at the precharge p-well, and stalls the transient wherever its
* anode is not ground. The substrate junction below has its anode on VSS and runs.
XDDN VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=8200 perim=364 $ 82x100 um, the p-wells, their spacing and the n-well ring

.ends pump
