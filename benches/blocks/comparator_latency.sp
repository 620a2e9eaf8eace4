* Comparator latency for one packet

* Corner
* scripts/crossings.py rewrites these three lines for each crossing it runs.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd_v=1.8 vin_v=3.3
.temp 27

.param ibias_level=2u vin_start=1
.include ../../spice/sense.spice
.include ../../spice/test_mux.spice
.include ../../spice/level_down.spice
.include comparator_fixture.cir
VFORCE VFORCE_SRC 0 4.9

.control
set num_threads=1

* Find the static trip first
dc vforce 4.9 5.05 0.1m
let vin_now = v(vin)[0]
let vlogic_now = v(vdd)[0]
let half = vin_now / 2
let trip = 0
meas dc trip find v(vout) when v(out)=$&half rise=1
if trip < 4.8
  echo "error: no trip found"
end
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"

* Step the rail 6 mV up through the trip, then back down
* Repeat with 25 mV, which is one 3.6 V packet at VOUT and 6 mV at the tap.
* The forcing source sits 10 Ohm ahead of VOUT, so the step levels add that drop.
let source_trip = trip + 10 * 5.1e-6
let vout_low = source_trip - 3e-3
let vout_high = source_trip + 3e-3
let packet_low = source_trip - 12.5e-3
let packet_high = source_trip + 12.5e-3
let logic_half = vlogic_now / 2
set half = "$&half"
set logic_half = "$&logic_half"
alter vforce pwl = [ 0 $&vout_low 2u $&vout_low 2.001u $&vout_high 6u $&vout_high 6.001u $&vout_low 10u $&vout_low 11u 5.0 14u 5.0 15u $&packet_low 17u $&packet_low 17.001u $&packet_high 21u $&packet_high 21.001u $&packet_low 25u $&packet_low ]

* Time OUT and the level_down output against each step
tran 0.5n 25u 0 1n
let out_rise = 0
let out_fall = 0
let above_rise = 0
let above_fall = 0
let packet_rise = 0
let packet_fall = 0
meas tran out_rise when v(out)=$half rise=1 from=2u
meas tran out_fall when v(out)=$half fall=1 from=6u
meas tran above_rise when v(above)=$logic_half rise=1 from=2u
meas tran above_fall when v(above)=$logic_half fall=1 from=6u
meas tran packet_rise when v(out)=$half rise=1 from=17u
meas tran packet_fall when v(out)=$half fall=1 from=21u
let rise_ns = (out_rise - 2.0005e-6) * 1e9
let fall_ns = (out_fall - 6.0005e-6) * 1e9
let above_rise_ns = (above_rise - 2.0005e-6) * 1e9
let above_fall_ns = (above_fall - 6.0005e-6) * 1e9
let packet_rise_ns = (packet_rise - 17.0005e-6) * 1e9
let packet_fall_ns = (packet_fall - 21.0005e-6) * 1e9
echo "tap_packet_rise_ns = $&packet_rise_ns"
echo "tap_packet_fall_ns = $&packet_fall_ns"
echo "latency_rise_ns = $&rise_ns"
echo "latency_fall_ns = $&fall_ns"
echo "level_down_rise_ns = $&above_rise_ns"
echo "level_down_fall_ns = $&above_fall_ns"
if rise_ns <= 0 | fall_ns <= 0 | packet_rise_ns <= 0 | packet_fall_ns <= 0
  echo "error: a step did not switch OUT"
end

* Average the quiescent current with the rail at 5.00 V
let supply_current = -i(vsupply)
let rail_current = -i(vforce)
meas tran vin_avg avg supply_current from=12u to=14u
meas tran rail_avg avg rail_current from=12u to=14u
let iq_ua = (vin_avg + rail_avg + 2e-6) * 1e6
let rail_ua = rail_avg * 1e6
let comparator_ua = vin_avg * 1e6
echo "divider_ua = $&rail_ua"
echo "comparator_vin_ua = $&comparator_ua"
echo "iq_ua = $&iq_ua"
quit
.endc

.end
