* Kahlift model: sense core transfer, supply current and noise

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
vforce force 0 dc 4.97 ac 1
rforce force vout 10

* core with the rail's loads on TAPI and OUT, and level_down as the next stage
xsense vout vin 0 vref ibias tapi out sense
cwire_tapi tapi 0 25f
cwire_out out 0 15f
xshift vdd vin 0 out above level_down
cwire_above above 0 10f

.control
set num_threads=1

* Sweep the rail through the trip
dc vforce 4.70 5.25 0.5m
let vin_now = v(vin)[0]
let half = vin_now/2
meas dc trip_v find v(vout) when v(out)=$&half rise=1
meas dc divider_a find i(vforce) when v(vout)=5.0 rise=1
meas dc tap_v find v(tapi) when v(vout)=5.0 rise=1
let ratio = tap_v/5.0
let divider_a = -divider_a
let divider_ohm = 5.0/divider_a
echo "trip_v = $&trip_v"
echo "divider_ohm = $&divider_ohm"
echo "ratio = $&ratio"

* Write the preamp transfer for the model
let pre_v = v(xsense.pre)
wrdata transfer.txt pre_v

* Hold VOUT at the trip and take the input-referred noise
* KLU gives wrong noise, so the Sparse solver is selected first.
option sparse
let force_trip = trip_v + 10*divider_a
alter vforce dc = $&force_trip
op
let pre_trip_v = v(xsense.pre)
echo "pre_trip_v = $&pre_trip_v"
noise v(xsense.pre) vforce dec 20 1k 10g 1
setplot noise2
let onoise_total_v = onoise_total
echo "onoise_total_v = $&onoise_total_v"
write noise_total.raw
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
