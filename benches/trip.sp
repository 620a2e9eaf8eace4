* Kahlift sense core static trip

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

* core with the rail's loads: wire on TAPI, level_down's input gates and wire on OUT
xsense vout vin 0 vref ibias tapi above sense
cwire tapi 0 25f
cabove above 0 15f
xloadp mid above vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadn mid above 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* Find the crossing on a coarse sweep
* Each measure is preset to -1 and checked, because a failed meas keeps the old value.
dc vforce 4.5 5.3 5m
let half = v(vin)[0]/2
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
let half = v(vin)[0]/2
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
