* Kahlift regulated 5 V rail
.subckt kahlift VIN VDD VSS VOUT CLK VREF IBIAS RESET_N TEST1 TEST0 TAP CMP

* pin pull-downs
* An open TEST pin reads as normal operation, and an open RESET_N holds the rail
* in reset, so a missed bond or a floating probe leaves a defined mode.
xpull_test1 TEST1 VDD VSS pulldown
xpull_test0 TEST0 VDD VSS pulldown
xpull_reset RESET_N VDD VSS pulldown

* pulse-skip control on VDD
xctrl VDD VSS CLK RESET_N ABOVE TEST1 TEST0 GCLK EN_A EN_B MUX_EN CMP ctrl

* shifters into the pump domain
xshift_clock VDD VIN VSS GCLK CKH CKHB level_up
xshift_enable_a VDD VIN VSS EN_A ENAH ENAHB level_up
xshift_enable_b VDD VIN VSS EN_B ENBH ENBHB level_up
xshift_mux VDD VIN VSS MUX_EN MUXH MUXHB level_up

* pump and its drivers
xphase VIN VSS CKH ENAH ENBH BOTA BOTB phase_gen
xpump VIN VOUT BOTA BOTB VSS pump
xcout VOUT VSS cout

* Deep n-well junction of the pump
* The pump's one deep n-well, on VIN, holds the p-wells of N1, N2 and the
* precharge device, all on VIN, so its p-well junctions sit at zero bias and are
* left out. Its junction to the substrate is placed here and not in the pump,
* because the kit's extraction produces that junction only for photodiodes: the
* drawn pump yields no device for it. The kit's parasitic_diode_pw2dn has a fixed
* series resistance with no override and stalls the transient wherever its anode
* is not ground; this one has its anode on VSS and runs.
xddn VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=1541 perim=160.2 $ the drawn deep n-well, 32.16x47.92 um

* sense path
xsense VOUT VIN VSS VREF IBIAS TAPI ABOVEH sense
xshift_above VDD VIN VSS ABOVEH ABOVE level_down
xmux VIN VSS TAPI TAP MUXH MUXHB test_mux

* estimated wire loads between blocks
cw_gclk GCLK VSS 10f
cw_ckh CKH VSS 20f
cw_enah ENAH VSS 20f
cw_enbh ENBH VSS 20f
cw_muxh MUXH VSS 15f
cw_muxhb MUXHB VSS 15f
cw_aboveh ABOVEH VSS 15f
cw_above ABOVE VSS 10f
cw_tap TAP VSS 50f
cw_tapi TAPI VSS 25f
.ends kahlift
