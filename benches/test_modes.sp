* Kahlift test-mode walk at 100 uA
.param t_ramp=2u t_bias=1u ibias_level=2u t_release=8u
.param t_branch_a=24u t_branch_b=33u t_normal=42u t_trip=51u t_trip_end=57u t_stop=66u
.param t_settle=6u force_level=5.0

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include build/bench/stress_save.spice

* TEST walk 00, 10, 11, 00, 01, 00 with the rail running
vtest1 test1_source 0 pwl(0 0 {t_branch_a} 0 {t_branch_a+10n} {vlogic} {t_normal} {vlogic} {t_normal+10n} 0)
vtest0 test0_source 0 pwl(0 0 {t_branch_b} 0 {t_branch_b+10n} {vlogic} {t_normal} {vlogic} {t_normal+10n} 0
+ {t_trip} 0 {t_trip+10n} {vlogic} {t_trip_end} {vlogic} {t_trip_end+10n} 0)

* Tester force channel on the VOUT pad
* The channel's relay is closed only while TEST is 01.
vforce force_source 0 {force_level}
rforce force_source force_contact 10
vrelay relay_control 0 pwl(0 0 {t_trip} 0 {t_trip+10n} 1 {t_trip_end} 1 {t_trip_end+10n} 0)
srelay force_contact vout relay_control 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

iref 0 load_ref 100u

.save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vload) v(xdut.bota) v(xdut.botb)

* Damp the trapezoidal rule
* A TEST change drops ENBH while PH1 is high, and plain trapezoidal steps ring
* the nearly bare enable stack node of phase_gen (GUBM) to 5.8 V. The same stack
* alone with 10 ps steps peaks at 2.5 V, and xmu=0.3 gives 3.3 V here. Gear also
* removes the ring but stalls at ff_hot soon after reset release.
.option xmu=0.3
.tran 10n {t_stop} 0 10n

.control
set num_threads=1
set filetype=binary
run
write rail.raw
.endc
.end
