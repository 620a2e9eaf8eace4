* Kahlift static trip with the mux off
.include spice/kahlift.spice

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

* sense path as in the rail, mux held off
xsense vout vin 0 vref ibias tapi aboveh sense
cwire tapi 0 25f
xshift vdd vin 0 aboveh above level_down
xmux vin 0 tapi tap 0 vin test_mux
rtap tap 0 1g
ctap tap 0 10p
cabove above 0 10f

.control
set num_threads=1

* Find the crossing on a coarse sweep
* Each measure is preset to -1 and checked, because a failed meas keeps the old value.
dc vforce 4.5 5.3 5m
let half = v(vdd)[0]/2
let coarse_v = -1
meas dc coarse_v when v(above)=$&half rise=1
if coarse_v lt 4.5
  echo "Error: ABOVE does not rise on the coarse sweep"
  quit 1
end

* Resolve it on the 0.25 mV grid of the full sweep
* The fine sweep starts two coarse steps below the crossing, where ABOVE is surely low,
* because its first point is a fresh operating point and not a continuation.
let fine_start = 4.5 + 0.25m*floor((coarse_v - 10m - 4.5)/0.25m)
let fine_stop = fine_start + 20m
set fine_start = $&fine_start
set fine_stop = $&fine_stop
dc vforce $fine_start $fine_stop 0.25m
let half = v(vdd)[0]/2
if v(above)[0] ge half
  echo "Error: ABOVE is already high at the start of the fine sweep"
  quit 1
end
let trip_v = -1
meas dc trip_v when v(above)=$&half rise=1
if trip_v lt $fine_start
  echo "Error: ABOVE does not rise on the fine sweep"
  quit 1
end

* Report the trip
let trip_mv = 1000*trip_v
echo "trip_mv = $&trip_mv"
.endc
.end
