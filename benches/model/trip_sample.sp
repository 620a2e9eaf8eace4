* Kahlift model: static trip and divider ratio of one sample

* supplies and pins
vvin vin 0 {vdd}
vvdd vdd 0 {vlogic}
vvref vref_source 0 1.2
rvref vref_source vref 1k
cvref vref 0 2p
ibias 0 ibias 2u
rbias ibias 0 10meg
cbias ibias 0 2p

* VOUT forced through its pad
vforce force 0 4.97
rforce force vout 10

* core with the rail's loads on TAPI and OUT
xsense vout vin 0 vref ibias tapi out sense
cwire_tapi tapi 0 25f
cwire_out out 0 15f
xshift vdd vin 0 out above level_down
cwire_above above 0 10f

.control
set num_threads=1

* Find the crossing on a coarse sweep
* Each measure is preset to -1 and checked, because a failed meas keeps the old value.
dc vforce 4.30 5.50 5m
let half = v(vin)[0]/2
let coarse_v = -1
meas dc coarse_v when v(out)=$&half rise=1
if coarse_v lt 4.30
  echo "Error: OUT does not rise on the coarse sweep"
  quit 1
end

* Resolve it on the 0.25 mV grid of the full sweep
* The fine sweep starts two coarse steps below the crossing, where OUT is surely low,
* because its first point is a fresh operating point and not a continuation.
let fine_start = 4.30 + 0.25m*floor((coarse_v - 10m - 4.30)/0.25m)
let fine_stop = fine_start + 20m
set fine_start = $&fine_start
set fine_stop = $&fine_stop
dc vforce $fine_start $fine_stop 0.25m
let half = v(vin)[0]/2
if v(out)[0] ge half
  echo "Error: OUT is already high at the start of the fine sweep"
  quit 1
end
let cross_v = -1
let trip_v = -1
let tap_v = -1
meas dc cross_v when v(out)=$&half rise=1
meas dc trip_v find v(vout) when v(out)=$&half rise=1
meas dc tap_v find v(tapi) when v(out)=$&half rise=1
if cross_v lt $fine_start
  echo "Error: OUT does not rise on the fine sweep"
  quit 1
end
if trip_v le 0 or tap_v le 0
  echo "Error: VOUT or TAPI was not read at the crossing"
  quit 1
end

* Report the trip and the divider ratio
let ratio = tap_v/trip_v
echo "trip_v = $&trip_v"
echo "ratio = $&ratio"
.endc
