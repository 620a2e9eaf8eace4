* ctrl transient bench

* Corner
* make ctrl_tran rewrites these three lines for each corner it runs.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd_v=1.8 vin_v=3.3
.temp 27

.include ../../build/ctrl/ctrl.spice
.include ../../spice/level_up.spice
.include ../../spice/level_down.spice
.option interp

* Next stage on VIN
.subckt vin_load VIN VSS IN
C1 IN VSS 50f $ estimated wire load
XMP out IN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ phase_gen input inverter
XMN out IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vin_load

* Supplies
VVDD vdd_source 0 {vdd_v}
RVDD vdd_source vdd 0.5
VVIN vin_source 0 {vin_v}
RVIN vin_source vin 0.5

* Clock pin
VCLK clk_source 0 PULSE(0 {vdd_v} 20n 1n 1n 49n 100n)
RCLK clk_source clk 50
CCLK clk 0 2p

* Reset pin, released at 1 us and pulsed low again during a clock high phase
VRST reset_source 0 PWL(0 0 1u 0 1.001u {vdd_v} 6.540u {vdd_v} 6.541u 0 7.0u 0 7.001u {vdd_v})
RRST reset_source reset_n 50

* Test pins, 00 then 01, 10 and 11
VT1 test1_source 0 PWL(0 0 10u 0 10.001u {vdd_v})
RT1 test1_source test1 1k
VT0 test0_source 0 PWL(0 0 8u 0 8.001u {vdd_v} 10u {vdd_v} 10.001u 0 12u 0 12.001u {vdd_v})
RT0 test0_source test0 1k

* Comparator output, slow and unrelated to the clock
VCMP cmp_source 0 PULSE(0 {vin_v} 2.013u 1n 1n 0.77u 1.73u)
RCMP cmp_source cmp_in 50
XDOWN vdd vin 0 cmp_in above level_down

* Device under test
XCTRL vdd 0 clk reset_n above test1 test0 gclk en_a en_b mux_en cmp ctrl
CCMP cmp 0 1p

* Level shifters and their next stages
XUPG vdd vin 0 gclk ckh ckh_b level_up
XUPA vdd vin 0 en_a enah enah_b level_up
XUPB vdd vin 0 en_b enbh enbh_b level_up
XUPM vdd vin 0 mux_en muxh muxh_b level_up
XLG1 vin 0 ckh vin_load
XLG2 vin 0 ckh_b vin_load
XLA1 vin 0 enah vin_load
XLA2 vin 0 enah_b vin_load
XLB1 vin 0 enbh vin_load
XLB2 vin 0 enbh_b vin_load
XLM1 vin 0 muxh vin_load
XLM2 vin 0 muxh_b vin_load

.control
set num_threads=1
tran 0.1n 14u

* Prepare thresholds and indices
let vdd_v = vecmax(v(vdd_source))
let vin_v = vecmax(v(vin_source))
let half = vdd_v/2
let step = 0.1n
let period_points = 1000
let cycles = 140

* Walk the clock cycles
* Each cycle is judged from the sample at the previous falling edge. A cycle
* whose sample lands within 5 ns of an ABOVE edge is left out of the pass
* count as undecided, but its pulse is still checked for a runt.
let pulses = 0
let expected_pulses = 0
let runts = 0
let errors = 0
let undecided = 0
let width_min = 1
let width_max = 0
let k = 1
while k < cycles
  let rise_index = floor((20.5n + k*100n)/step + 0.5)
  let fall_index = rise_index - 500
  let sample_now = v(above)[fall_index] gt half
  let sample_early = v(above)[fall_index - 50] gt half
  let sample_late = v(above)[fall_index + 50] gt half
  let reset_fall = v(reset_n)[fall_index] gt half
  let reset_rise = v(reset_n)[rise_index - 20] gt half
  let trip_test = (v(test0)[rise_index] gt half) * (v(test1)[rise_index] lt half)
  let sample = sample_now * reset_fall
  let expect = reset_rise * (1 - sample) * (1 - trip_test)
  let window_end = rise_index + 800
  if window_end > length(v(gclk)) - 1
    let window_end = length(v(gclk)) - 1
  end
  let window = v(gclk)[rise_index - 100, window_end]
  let peak = vecmax(window)
  let width = mean(window gt half) * length(window) * step
  let decided = (sample_now eq sample_early) * (sample_now eq sample_late)
  if decided eq 0
    let undecided = undecided + 1
    let undecided_time = (20.5n + k*100n)*1e6
    echo "undecided cycle rising at $&undecided_time us"
  else
    let expected_pulses = expected_pulses + expect
    if peak gt 0.9*vdd_v
      let pulses = pulses + 1
      if width lt width_min
        let width_min = width
      end
      if width gt width_max
        let width_max = width
      end
      if expect eq 0
        let errors = errors + 1
      end
    else
      if expect eq 1
        let errors = errors + 1
      end
    end
  end
  if (peak gt 0.1*vdd_v) * (peak lt 0.9*vdd_v)
    let runts = runts + 1
  end
  if (peak gt 0.9*vdd_v) * (abs(width - 49.5n) gt 3n)
    let runts = runts + 1
  end
  let k = k + 1
end

* Find the highest GCLK in reset and in trip test
let i_reset_end = floor(1u/step)
let i_normal_end = floor(8u/step)
let i_trip_end = floor(10u/step)
let gclk_reset_max = vecmax(v(gclk)[0, i_reset_end - 1])
let gclk_trip_test_max = vecmax(v(gclk)[i_normal_end + 200, i_trip_end - 1])

* Check CMP during reset and the test decoder in each mode
let cmp_reset_max = vecmax(v(cmp)[10, i_reset_end - 1])
let mode_errors = 0
let modes = 4
let m = 0
while m < modes
  let probe = floor((7.9u + m*2u)/step)
  let expect_a = 1 - (m eq 3)
  let expect_b = 1 - (m eq 2)
  let expect_mux = (m eq 1)
  let got_a = v(en_a)[probe] gt half
  let got_b = v(en_b)[probe] gt half
  let got_mux = v(mux_en)[probe] gt half
  let got_ah = v(enah)[probe] gt vin_v/2
  let got_bh = v(enbh)[probe] gt vin_v/2
  let got_muxh = v(muxh)[probe] gt vin_v/2
  let mode_errors = mode_errors + (got_a ne expect_a) + (got_b ne expect_b) + (got_mux ne expect_mux)
  let mode_errors = mode_errors + (got_ah ne expect_a) + (got_bh ne expect_b) + (got_muxh ne expect_mux)
  echo "mode $&m en_a $&got_a en_b $&got_b mux_en $&got_mux"
  let m = m + 1
end

* Measure edge timing at the pins
meas tran gclk_delay trig v(clk) val=half td=1.9u rise=1 targ v(gclk) val=half td=1.9u rise=1
meas tran ckh_delay trig v(clk) val=half td=1.9u rise=1 targ v(ckh) val=vin_v/2 td=1.9u rise=1
meas tran cmp_delay trig v(clk) val=half td=2.05u fall=1 targ v(cmp) val=half td=2.05u rise=1
meas tran sample_delay trig v(clk) val=half td=2.05u fall=1 targ v(xctrl.sample) val=half td=2.05u rise=1
meas tran sample_rise trig v(xctrl.sample) val=0.1*vdd_v td=2.05u rise=1 targ v(xctrl.sample) val=0.9*vdd_v td=2.05u rise=1
meas tran enable_fall trig v(xctrl.enable) val=0.9*vdd_v td=2.05u fall=1 targ v(xctrl.enable) val=0.1*vdd_v td=2.05u fall=1
meas tran cut_width trig v(gclk) val=half td=6.5u rise=1 targ v(gclk) val=half td=6.5u fall=1
meas tran iavg_vdd avg i(VVDD) from=1u to=8u

* Report figures
let width_min_ns = width_min*1e9
let width_max_ns = width_max*1e9
let gclk_delay_ns = gclk_delay*1e9
let ckh_delay_ns = ckh_delay*1e9
let cmp_delay_ns = cmp_delay*1e9
let cut_width_ns = cut_width*1e9
let sample_delay_ns = sample_delay*1e9
let sample_rise_ns = sample_rise*1e9
let enable_fall_ns = enable_fall*1e9
let vdd_current_ua = -iavg_vdd*1e6
echo "vdd_v = $&vdd_v"
let cycles_judged = cycles - 1
echo "cycles_judged = $&cycles_judged"
echo "undecided_cycles = $&undecided"
echo "gclk_pulses = $&pulses"
echo "gclk_expected_pulses = $&expected_pulses"
echo "gclk_errors = $&errors"
echo "runt_count = $&runts"
echo "gclk_width_min_ns = $&width_min_ns"
echo "gclk_width_max_ns = $&width_max_ns"
echo "gclk_reset_max_v = $&gclk_reset_max"
echo "gclk_trip_test_max_v = $&gclk_trip_test_max"
echo "cmp_reset_max_v = $&cmp_reset_max"
echo "mode_errors = $&mode_errors"
echo "gclk_delay_ns = $&gclk_delay_ns"
echo "ckh_delay_ns = $&ckh_delay_ns"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "sample_delay_ns = $&sample_delay_ns"
echo "sample_rise_ns = $&sample_rise_ns"
echo "enable_fall_ns = $&enable_fall_ns"
echo "gclk_width_reset_cut_ns = $&cut_width_ns"
echo "vdd_current_ua = $&vdd_current_ua"
.endc

.end
