* Kahlift rail on its bench pins

.include integration.spice

* supplies through their source impedance
* A settled run starts every supply, the reference and the bias at their levels.
vvin vin_source 0 pulse({settled*vdd} {vdd} {t_vin_delay} {t_ramp} 1u 1 2)
rvin vin_source vin 0.5
vvdd vdd_source 0 pulse({settled*vlogic} {vlogic} {t_vdd_delay} {t_ramp} 1u 1 2)
rvdd vdd_source vdd 0.5

* clock from the tester, by default started after the supply ramp
.include clock.spice

* reference and bias pins
vvref vref_source 0 pwl(0 {settled*1.2} {t_ramp} 1.2)
rvref vref_source vref 1k
cvref vref 0 2p
ibias 0 ibias pwl(0 {settled*ibias_level} {t_bias} {settled*ibias_level} {t_bias+0.1u} {ibias_level})
rbias ibias 0 10meg
cbias ibias 0 2p

* reset, and by default no second reset inside the run
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release+1n} {vlogic} {t_reset_again} {vlogic}
+ {t_reset_again+1n} 0 {t_release_again} 0 {t_release_again+1n} {vlogic})
rreset reset_source reset_n {r_reset_pin}

* test mode pins, driven from test1_source and test0_source by each bench
rtest1 test1_source test1 {r_test_pin}
rtest0 test0_source test0 {r_test_pin}

* driver impedances
* The open-pin bench sets these again after this file to leave its pins open.
.param r_reset_pin=50 r_test_pin=1k

* tester channel on TAP, and CMP's route and output-cell input
rtap tap 0 1g
ctap tap 0 10p
ccmp cmp 0 1p

xdut vin vdd 0 vout clk vref ibias reset_n test1 test0 tap cmp kahlift

* clock, reset and the sample, for the post script's flip-flop check
.save v(clk) v(reset_n) v(xdut.xctrl.sample)

* load: gate driver, current sink from iref
* The driver's input stays low unless a bench sets drive_high, so the switch gate
* sits at VOUT. The switching bench toggles it at 250 kHz.
vload vout load 0
vdrive drive 0 pulse(0 {drive_high} {t_drive} 20n 20n 1.98u 4u)
xload load 0 drive load_ref rail_load
.param drive_high=0 t_drive=0 settled=0 t_clock=2u
.param t_vin_delay=0 t_vdd_delay=0 t_reset_again=1 t_release_again=2
