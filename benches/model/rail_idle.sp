* Kahlift model: output capacitance, load and supply current with the pump held
.param t_ramp=2u t_bias=1u ibias_level=2u t_release=1
.param t_hold=4u hold_level=5.15 iload=300u

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice

* test mode 00, reset held for the whole run
vtest1 test1_source 0 0
vtest0 test0_source 0 0
iref 0 load_ref {iload}

* Tester force channel on the VOUT pad, opened at t_hold
vforce force_source 0 {hold_level}
rforce force_source force_contact 10
vrelay relay_control 0 pwl(0 1 {t_hold} 1 {t_hold+10n} 0)
srelay force_contact vout relay_control 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

.save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vload)
.tran 5n 5u 0 5n

.control
set num_threads=1
run

* Droop with the pump held, after the relay opens
meas tran vout_start_v find v(vout) at=4.3u
meas tran vout_end_v find v(vout) at=4.8u
meas tran load_a avg i(vload) from=4.3u to=4.8u
meas tran vin_a avg i(vvin) from=4.3u to=4.8u
meas tran vdd_a avg i(vvdd) from=4.3u to=4.8u
let slope_v_per_s = (vout_start_v - vout_end_v)/0.5u
let vin_a = -vin_a
let vdd_a = -vdd_a
echo "vout_start_v = $&vout_start_v"
echo "vout_end_v = $&vout_end_v"
echo "slope_v_per_s = $&slope_v_per_s"
echo "load_a = $&load_a"
echo "vin_a = $&vin_a"
echo "vdd_a = $&vdd_a"
.endc
