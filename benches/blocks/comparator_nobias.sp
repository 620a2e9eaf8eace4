* Comparator output with the bias missing

.control
set num_threads=1
set benchdir = /work/main/benches/blocks
set spicedir = /work/main/spice

* Set the corner table
let corner_temp = vector(3)
let corner_out = vector(3)
let corner_temp[0] = 27
let corner_temp[1] = -40
let corner_temp[2] = 125

* Power up each corner without bias
let failures = 0
let index = 0
foreach corner tt ss_cold ff_hot
  let temp_now = corner_temp[index]
  echo "corner $corner: temp $&temp_now C, VIN 3.6 V, IBIAS open"

* Ramp VIN with the rail at its precharge level, TAPI 0.68 V
* The IBIAS source is set to zero, so the pin sees only its 10 MOhm and 2 pF.
  circbyline * comparator without bias $corner
  circbyline .lib $benchdir/corners.lib $corner
  circbyline .include $spicedir/divider.spice
  circbyline .include $spicedir/comparator.spice
  circbyline .include $spicedir/test_mux.spice
  circbyline .include $spicedir/level_down.spice
  circbyline .include $benchdir/comparator_fixture.cir
  circbyline .param vin_level=3.6 vlogic=1.8 ibias_level=0
  circbyline VFORCE VFORCE_SRC 0 pwl(0 0 10u 2.817 60u 2.817)
  circbyline .temp $&temp_now
  circbyline .end
  alter vsupply pwl = [ 0 0 10u 3.6 60u 3.6 ]
  tran 10n 60u 0 20n uic

* Check OUT once VIN has settled
  meas tran tap_end find v(tapi) at=59u
  meas tran out_min min v(out) from=20u to=60u
  meas tran stage_max max v(xcmp.stage) from=20u to=60u
  meas tran above_min min v(above) from=20u to=60u
  echo "corner = $corner tapi_v = $&tap_end out_min_v = $&out_min stage_max_v = $&stage_max above_min_v = $&above_min"
  if out_min < 3.6 * 0.9
    echo "error: OUT is not high at $corner"
    let failures = failures + 1
  end
  destroy all
  remcirc
  let index = index + 1
end
echo "nobias_failures = $&failures"
quit
.endc

.end
