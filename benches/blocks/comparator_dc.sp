* Comparator trip, corners and mismatch

.control
set num_threads=1
set benchdir = /work/main/benches/blocks
set spicedir = /work/main/spice

* Set the corner table
let corner_temp = vector(3)
let corner_vin = vector(3)
let corner_vlogic = vector(3)
let corner_trip = vector(3)
let corner_temp[0] = 27
let corner_temp[1] = -40
let corner_temp[2] = 125
let corner_vin[0] = 3.3
let corner_vin[1] = 3.0
let corner_vin[2] = 3.6
let corner_vlogic[0] = 1.8
let corner_vlogic[1] = 1.62
let corner_vlogic[2] = 1.98

* Sweep the forced rail at each corner
let index = 0
foreach corner tt ss_cold ff_hot
  let temp_now = corner_temp[index]
  let vin_now = corner_vin[index]
  let vlogic_now = corner_vlogic[index]
  echo "corner $corner: temp $&temp_now C, VIN $&vin_now V"

* Build the corner circuit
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

* Read the leaker currents below the trip
  op
  let leak_na = @m.xcmp.xmkl1.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
  let reference_na = @m.xcmp.xmkd.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
  echo "corner = $corner leaker_na = $&leak_na leaker_reference_na = $&reference_na"

* Find the rising OUT edge
  dc vforce 4.9 5.05 0.1m
  let half = vin_now / 2
  let trip = 0
  meas dc trip find v(vout) when v(out)=$&half rise=1
  if trip < 4.8
    echo "error: no trip found at $corner"
  end
  let trip_mv = trip * 1000
  echo "corner = $corner trip_mv = $&trip_mv"
  let corner_trip[index] = trip_mv
  destroy all
  remcirc
  let index = index + 1
end

* Report the corner movement
let trip_ss_move = corner_trip[1] - corner_trip[0]
let trip_ff_move = corner_trip[2] - corner_trip[0]
let trip_spread = vecmax(corner_trip) - vecmin(corner_trip)
let trip_tt = corner_trip[0]
let trip_ss = corner_trip[1]
let trip_ff = corner_trip[2]
echo "trip_mv = $&trip_tt"
echo "trip_ss_cold_mv = $&trip_ss"
echo "trip_ff_hot_mv = $&trip_ff"
echo "trip_move_ss_cold_mv = $&trip_ss_move"
echo "trip_move_ff_hot_mv = $&trip_ff_move"
echo "trip_spread_mv = $&trip_spread"

* Repeat at tt with mismatch, one fixed seed per sample
let samples = 30
let sample_trip = vector(samples)
let sample = 0
while sample < samples
  let seed = 1001 + sample
  setseed $&seed

* Build one mismatch sample
  circbyline * comparator trip mismatch
  circbyline .lib $benchdir/corners.lib tt_mm
  circbyline .include $spicedir/divider.spice
  circbyline .include $spicedir/comparator.spice
  circbyline .include $spicedir/test_mux.spice
  circbyline .include $spicedir/level_down.spice
  circbyline .include $benchdir/comparator_fixture.cir
  circbyline .param vin_level=3.3 vlogic=1.8 ibias_level=2u
  circbyline VFORCE VFORCE_SRC 0 4.85
  circbyline .temp 27
  circbyline .end

* Find its trip
  dc vforce 4.85 5.10 0.2m
  let trip = 0
  meas dc trip find v(vout) when v(out)=1.65 rise=1
  if trip < 4.8
    echo "error: no trip found for seed $&seed"
  end
  let trip_mv = trip * 1000
  let sample_trip[sample] = trip_mv
  echo "sample $&sample seed $&seed trip_mv = $&trip_mv"
  destroy all
  remcirc
  let sample = sample + 1
end

* Report the mismatch spread
let trip_mean = mean(sample_trip)
let trip_sigma = sqrt(mean((sample_trip - trip_mean)^2) * samples / (samples - 1))
echo "trip_mean_mc_mv = $&trip_mean"
echo "trip_sigma_mv = $&trip_sigma"
let trip_min = vecmin(sample_trip)
let trip_max = vecmax(sample_trip)
echo "trip_min_mc_mv = $&trip_min"
echo "trip_max_mc_mv = $&trip_max"
quit
.endc

.end
