* Comparator trip at one corner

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

* Find the rising OUT edge
dc vforce 4.9 5.05 0.1m
let half = v(vin)[0] / 2
let trip = 0
meas dc trip find v(vout) when v(out)=$&half rise=1
if trip < 4.8
  echo "error: no trip found"
end
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"
quit
.endc

.end
