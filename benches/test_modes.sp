* Kahlift test-mode walk at 100 uA
.param t_branch_a=8u t_branch_b=15.5u t_normal=23u t_trip=30.5u t_trip_end=36.5u t_stop=44u
.param t_settle=6u force_level=5.0

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include benches/include/settled.spice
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

.tran 50n {t_stop}

.control
set num_threads=1
set filetype=binary
run
rusage
write rail.raw
.endc
.end
