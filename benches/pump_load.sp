* Kahlift pump alone under load, its plates driven by sources

* supply through its source impedance
vvin vin_source 0 {vdd}
rvin vin_source vin 0.5

* Bottom plates
* Both plates switch at once at 10 MHz with 3 ns edges, as the phase generator
* drives them, each through 45 ohm, the on-resistance of its driver.
vbota bota_source 0 pulse(0 {vdd} 50n 3n 3n 47n 100n)
rbota bota_source bota 45
vbotb botb_source 0 pulse({vdd} 0 50n 3n 3n 47n 100n)
rbotb botb_source botb 45

* Load
* 200 pF holds VOUT between packets and settles it in under 2 us; the sink is
* the specification's 300 uA with 20 % to spare.
xdut vin vout bota botb 0 pump
cout vout 0 200p
iload vout 0 360u

.save v(vout)

.control
set num_threads=1
tran 0.1n 6u
meas tran vout_mean avg v(vout) from=5u to=6u
meas tran vout_pp pp v(vout) from=5u to=6u
echo "vout_v = $&vout_mean"
let vout_ripple_mv = vout_pp*1000
echo "vout_ripple_mv = $&vout_ripple_mv"
.endc
.end
