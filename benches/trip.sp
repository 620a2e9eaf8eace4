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
dc vforce 4.5 5.3 0.25m
let half = v(vin)[0]/2
meas dc trip_v when v(above)=$&half rise=1
let trip_mv = 1000*trip_v
echo "trip_mv = $&trip_mv"
.endc
.end
