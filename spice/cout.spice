* Kahlift output capacitor

.subckt cout VOUT VSS

* 100 cap_mim_m3_1 plates of 100 um, each its own device, because the kit's mf
* enters only a MIM's mismatch and not its capacitance. The top plate (c0, met4)
* is VOUT and the bottom plate (c1, met3) is VSS, so the bottom plate's
* capacitance to the substrate sits across VSS alone.
XCO_1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 100x 20.06 pF, 2.0 nF, the most that the macro's area budget holds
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

.ends cout
