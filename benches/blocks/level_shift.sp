* level shifter bench

* Corner
* make level_shift rewrites these three lines for each corner it runs.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd_v=1.8 vin_v=3.3
.temp 27

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/level_up.spice
.include ../../spice/level_down.spice

* Supplies
VVDD vdd_source 0 {vdd_v}
RVDD vdd_source vdd 0.5
VVIN vin_source 0 {vin_v}
RVIN vin_source vin 0.5

* Clock into level_up
VCLK clk_source 0 PULSE(0 {vdd_v} 20n 1n 1n 49n 100n)
RCLK clk_source up_in 50
XUP vdd vin 0 up_in up_out up_outb level_up

* Loads of OUT and OUTB
COUT up_out 0 50f $ estimated wire load
XMLOP out_load up_out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ phase_gen input inverter
XMLON out_load up_out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
COUTB up_outb 0 50f $ estimated wire load
XMLBP outb_load up_outb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ phase_gen input inverter
XMLBN outb_load up_outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Comparator output into level_down
VCMP cmp_source 0 PULSE(0 {vin_v} 20n 1n 1n 49n 100n)
RCMP cmp_source down_in 50
XDOWN vdd vin 0 down_in down_out level_down

* Load of level_down
CDOWN down_out 0 10f $ estimated wire load
XDLOAD down_out 0 0 vdd vdd down_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 10p 1.02u

* Measure the tenth cycle
let vdd_v = vecmax(v(vdd_source))
let vin_v = vecmax(v(vin_source))
let half_vdd = vdd_v/2
let half_vin = vin_v/2
meas tran up_rise trig v(up_in) val=half_vdd rise=10 targ v(up_out) val=half_vin rise=10
meas tran up_fall trig v(up_in) val=half_vdd fall=10 targ v(up_out) val=half_vin fall=10
meas tran upb_rise trig v(up_in) val=half_vdd fall=10 targ v(up_outb) val=half_vin rise=10
meas tran upb_fall trig v(up_in) val=half_vdd rise=10 targ v(up_outb) val=half_vin fall=10
meas tran up_high trig v(up_out) val=half_vin rise=10 targ v(up_out) val=half_vin fall=10
meas tran up_period trig v(up_out) val=half_vin rise=9 targ v(up_out) val=half_vin rise=10
meas tran down_rise trig v(down_in) val=half_vin rise=10 targ v(down_out) val=half_vdd rise=10
meas tran down_fall trig v(down_in) val=half_vin fall=10 targ v(down_out) val=half_vdd fall=10
meas tran out_low min v(up_out) from=900n to=1u
meas tran out_high max v(up_out) from=900n to=1u
meas tran iin_avg avg i(VVIN) from=900n to=1u
meas tran ivdd_avg avg i(VVDD) from=900n to=1u

* Report figures
let up_delay_rise_ns = up_rise*1e9
let up_delay_fall_ns = up_fall*1e9
let upb_delay_rise_ns = upb_rise*1e9
let upb_delay_fall_ns = upb_fall*1e9
let up_duty_error_ns = (up_high - 50n)*1e9
let up_period_ns = up_period*1e9
let down_delay_rise_ns = down_rise*1e9
let down_delay_fall_ns = down_fall*1e9
let up_vin_current_ua = -iin_avg*1e6
let vdd_current_ua = -ivdd_avg*1e6
echo "vdd_v = $&vdd_v"
echo "vin_v = $&vin_v"
echo "up_delay_rise_ns = $&up_delay_rise_ns"
echo "up_delay_fall_ns = $&up_delay_fall_ns"
echo "upb_delay_rise_ns = $&upb_delay_rise_ns"
echo "upb_delay_fall_ns = $&upb_delay_fall_ns"
echo "up_duty_error_ns = $&up_duty_error_ns"
echo "up_period_ns = $&up_period_ns"
echo "up_out_low_v = $&out_low"
echo "up_out_high_v = $&out_high"
echo "down_delay_rise_ns = $&down_delay_rise_ns"
echo "down_delay_fall_ns = $&down_delay_fall_ns"
echo "vin_current_ua = $&up_vin_current_ua"
echo "vdd_current_ua = $&vdd_current_ua"
.endc

.end
