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
dc vforce 4.5 5.3 0.25m
let half = v(vdd)[0]/2
meas dc trip_v when v(above)=$&half rise=1
let trip_mv = 1000*trip_v
echo "trip_mv = $&trip_mv"
.endc
.end
