* Kahlift model: pump packets at two forced outputs

* supplies, with the pump and its drivers on separate ammeters
vvin vin_source 0 {vdd}
rvin vin_source vin 0.5
vpump vin vin_pump 0
vphase vin vin_phase 0
vvdd vdd_source 0 {vlogic}
rvdd vdd_source vdd 0.5

* gated clock as the control logic delivers it, every pulse passed
vclk clk_source 0 pulse(0 {vlogic} 200n 1n 1n 49n 100n)
rclk clk_source gclk 50
cgclk gclk 0 10f

* clock and branch enables into the pump domain
xshift_clock vdd vin_phase 0 gclk ckh ckhb level_up
xshift_enable_a vdd vin_phase 0 vdd enah enahb level_up
xshift_enable_b vdd vin_phase 0 vdd enbh enbhb level_up
cckh ckh 0 20f
cenah enah 0 20f
cenbh enbh 0 20f

* drivers and pump
xphase vin_phase 0 ckh enah enbh bota botb phase_gen
xpump vin_pump vout bota botb 0 pump

* VOUT forced through its pad, low level then high level
vforce force 0 pwl(0 {vout_low} 3.1u {vout_low} 3.101u {vout_high})
rforce force vout 10

.save v(vin) v(vout) v(gclk) v(bota) v(botb) i(vpump) i(vphase) i(vvdd) i(vforce)
.tran 0.5n 6.1u 0 0.5n

.control
set num_threads=1
run

* Average over ten whole cycles at each level
meas tran out_low_a avg i(vforce) from=2.1u to=3.1u
meas tran pump_low_a avg i(vpump) from=2.1u to=3.1u
meas tran phase_low_a avg i(vphase) from=2.1u to=3.1u
meas tran vdd_low_a avg i(vvdd) from=2.1u to=3.1u
meas tran vout_low_v avg v(vout) from=2.1u to=3.1u
meas tran vin_low_v avg v(vin) from=2.1u to=3.1u
meas tran out_high_a avg i(vforce) from=5.1u to=6.1u
meas tran pump_high_a avg i(vpump) from=5.1u to=6.1u
meas tran phase_high_a avg i(vphase) from=5.1u to=6.1u
meas tran vdd_high_a avg i(vvdd) from=5.1u to=6.1u
meas tran vout_high_v avg v(vout) from=5.1u to=6.1u

* Time each plate edge from its clock edge
let logic_half = vecmax(v(gclk))/2
let plate_half = vin_low_v/2
meas tran plate_rise_delay_s trig v(gclk) val=$&logic_half rise=50 targ v(bota) val=$&plate_half rise=50
meas tran plate_fall_delay_s trig v(gclk) val=$&logic_half fall=50 targ v(botb) val=$&plate_half rise=50

let vdd_low_a = -vdd_low_a
let vdd_high_a = -vdd_high_a
echo "out_low_a = $&out_low_a"
echo "pump_low_a = $&pump_low_a"
echo "phase_low_a = $&phase_low_a"
echo "vdd_low_a = $&vdd_low_a"
echo "vout_low_v = $&vout_low_v"
echo "vin_low_v = $&vin_low_v"
echo "out_high_a = $&out_high_a"
echo "pump_high_a = $&pump_high_a"
echo "phase_high_a = $&phase_high_a"
echo "vdd_high_a = $&vdd_high_a"
echo "vout_high_v = $&vout_high_v"
echo "plate_rise_delay_s = $&plate_rise_delay_s"
echo "plate_fall_delay_s = $&plate_fall_delay_s"
.endc
