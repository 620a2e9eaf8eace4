* Comparator latency for one packet

.control
set num_threads=1
set benchdir = /work/main/benches/blocks
set spicedir = /work/main/spice

* Set the corner table
let corner_temp = vector(3)
let corner_vin = vector(3)
let corner_vlogic = vector(3)
let corner_rise = vector(3)
let corner_fall = vector(3)
let corner_temp[0] = 27
let corner_temp[1] = -40
let corner_temp[2] = 125
let corner_vin[0] = 3.3
let corner_vin[1] = 3.0
let corner_vin[2] = 3.6
let corner_vlogic[0] = 1.8
let corner_vlogic[1] = 1.62
let corner_vlogic[2] = 1.98

* Run each corner
let index = 0
foreach corner tt ss_cold ff_hot
  let temp_now = corner_temp[index]
  let vin_now = corner_vin[index]
  let vlogic_now = corner_vlogic[index]
  echo "corner $corner: temp $&temp_now C, VIN $&vin_now V"

* Find the static trip first
  circbyline * comparator trip $corner
  circbyline .lib $benchdir/corners.lib $corner
  circbyline .include $spicedir/divider.spice
  circbyline .include $spicedir/comparator.spice
  circbyline .include $spicedir/test_mux.spice
  circbyline .include $spicedir/level_down.spice
  circbyline .include $benchdir/comparator_fixture.cir
  circbyline .param vin_level=$&vin_now vlogic=$&vlogic_now ibias_level=2u
  circbyline VFORCE VFORCE_SRC 0 4.9
  circbyline .temp $&temp_now
  circbyline .end
  dc vforce 4.9 5.05 0.1m
  let half = vin_now / 2
  let trip = 0
  meas dc trip find v(vout) when v(out)=$&half rise=1
  if trip < 4.8
    echo "error: no trip found at $corner"
  end
  let trip_mv = trip * 1000
  echo "static trip_mv = $&trip_mv"

* Step the rail 6 mV up through the trip, then back down
* Repeat with 25 mV, which is one 3.6 V packet at VOUT and 6 mV at the tap.
* The forcing source sits 10 Ohm ahead of VOUT, so the step levels add that drop.
  let source_trip = trip + 10 * 5.1e-6
  let vout_low = source_trip - 3e-3
  let vout_high = source_trip + 3e-3
  let packet_low = source_trip - 12.5e-3
  let packet_high = source_trip + 12.5e-3
  set packet_low = "$&packet_low"
  set packet_high = "$&packet_high"
  set vout_low = "$&vout_low"
  set vout_high = "$&vout_high"
  set half = "$&half"
  let logic_half = vlogic_now / 2
  set logic_half = "$&logic_half"
  set first = "$&index"
  destroy all
  remcirc
  circbyline * comparator latency $corner
  circbyline .lib $benchdir/corners.lib $corner
  circbyline .include $spicedir/divider.spice
  circbyline .include $spicedir/comparator.spice
  circbyline .include $spicedir/test_mux.spice
  circbyline .include $spicedir/level_down.spice
  circbyline .include $benchdir/comparator_fixture.cir
  circbyline .param vin_level=$&vin_now vlogic=$&vlogic_now ibias_level=2u
  circbyline VFORCE VFORCE_SRC 0 pwl(0 $vout_low 2u $vout_low 2.001u $vout_high 6u $vout_high 6.001u $vout_low 10u $vout_low 11u 5.0 14u 5.0 15u $packet_low 17u $packet_low 17.001u $packet_high 21u $packet_high 21.001u $packet_low 25u $packet_low)
  circbyline .temp $&temp_now
  circbyline .end

* Time OUT and the level_down output against each step
  tran 0.5n 25u 0 1n
  let rise_ns = 0
  let fall_ns = 0
  let packet_rise_ns = 0
  let packet_fall_ns = 0
  meas tran out_rise when v(out)=$half rise=1 from=2u
  meas tran out_fall when v(out)=$half fall=1 from=6u
  let rise_ns = (out_rise - 2.0005e-6) * 1e9
  let fall_ns = (out_fall - 6.0005e-6) * 1e9
  meas tran above_rise when v(above)=$logic_half rise=1 from=2u
  meas tran above_fall when v(above)=$logic_half fall=1 from=6u
  let above_rise_ns = (above_rise - 2.0005e-6) * 1e9
  let above_fall_ns = (above_fall - 6.0005e-6) * 1e9
  meas tran packet_rise when v(out)=$half rise=1 from=17u
  meas tran packet_fall when v(out)=$half fall=1 from=21u
  let packet_rise_ns = (packet_rise - 17.0005e-6) * 1e9
  let packet_fall_ns = (packet_fall - 21.0005e-6) * 1e9
  echo "corner = $corner tap_packet_rise_ns = $&packet_rise_ns tap_packet_fall_ns = $&packet_fall_ns"
  echo "corner = $corner latency_rise_ns = $&rise_ns latency_fall_ns = $&fall_ns"
  echo "corner = $corner level_down_rise_ns = $&above_rise_ns level_down_fall_ns = $&above_fall_ns"
  if rise_ns <= 0 | fall_ns <= 0 | packet_rise_ns <= 0 | packet_fall_ns <= 0
    echo "error: a step at $corner did not switch OUT"
  end
  let corner_rise[index] = rise_ns
  let corner_fall[index] = fall_ns

* Average the quiescent current at tt with the rail at 5.00 V
  if $first = 0
    let supply_current = -i(vsupply)
    let rail_current = -i(vforce)
    meas tran vin_avg avg supply_current from=12u to=14u
    meas tran rail_avg avg rail_current from=12u to=14u
    let iq_ua = (vin_avg + rail_avg + 2e-6) * 1e6
    let rail_ua = rail_avg * 1e6
    let comparator_ua = vin_avg * 1e6
    echo "divider_ua = $&rail_ua comparator_vin_ua = $&comparator_ua ibias_ua = 2"
    echo "iq_ua = $&iq_ua"
  end
  destroy all
  remcirc
  let index = index + 1
end

* Report the worst case
let ss_rise = corner_rise[1]
let ss_fall = corner_fall[1]
let ss_worst = max(ss_rise, ss_fall)
let worst = max(vecmax(corner_rise), vecmax(corner_fall))
echo "latency_rise_ss_cold_ns = $&ss_rise"
echo "latency_fall_ss_cold_ns = $&ss_fall"
echo "latency_ss_cold_ns = $&ss_worst"
echo "latency_worst_ns = $&worst"
quit
.endc

.end
