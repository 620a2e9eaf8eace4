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
dc vforce 4.30 5.50 0.25m
let half = v(vin)[0]/2
meas dc trip_v find v(vout) when v(out)=$&half rise=1
meas dc tap_v find v(tapi) when v(out)=$&half rise=1
let ratio = tap_v/trip_v
echo "trip_v = $&trip_v"
echo "ratio = $&ratio"
.endc
