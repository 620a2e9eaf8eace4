* Comparator output with the bias missing

* Corner
* scripts/crossings.py rewrites these three lines for each crossing it runs.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd_v=1.8 vin_v=3.6
.temp 27

* The IBIAS source is set to zero, so the pin sees only its 10 MOhm and 2 pF.
.param ibias_level=0 vin_start=0
.include ../../spice/sense.spice
.include ../../spice/test_mux.spice
.include ../../spice/level_down.spice
.include comparator_fixture.cir

* Ramp VIN from zero with the rail 0.8 V below it, near its precharge level
VFORCE VFORCE_SRC 0 pwl(0 0 10u {vin_v-0.8} 60u {vin_v-0.8})

.control
set num_threads=1
tran 10n 60u 0 20n uic

* Check OUT once VIN has settled
let failures = 0
meas tran tap_end find v(tapi) at=59u
meas tran out_min min v(out) from=20u to=60u
meas tran stage_max max v(xsense.stage) from=20u to=60u
meas tran above_min min v(above) from=20u to=60u
meas tran vin_end find v(vin) at=59u
echo "tapi_v = $&tap_end"
echo "out_min_v = $&out_min"
echo "stage_max_v = $&stage_max"
echo "above_min_v = $&above_min"
if out_min < vin_end * 0.9
  echo "error: OUT is not high"
  let failures = failures + 1
end
let out_ratio = out_min / vin_end
echo "out_min_ratio = $&out_ratio"
echo "nobias_failures = $&failures"
quit
.endc

.end
