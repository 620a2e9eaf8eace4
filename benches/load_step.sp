* Kahlift load step from 10 uA to 300 uA and back
.param t_up=41u t_down=57u t_stop=93u t_settle=36u t_settle_heavy=12u

* Settling windows
* At ff_hot a light-load skip cycle lasts up to 17 us, so each light window holds
* 36 us and always contains two cycle starts. The heavy window is short because
* the pump runs nearly every cycle there and costs most of the run time.

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include benches/include/settled.spice
.include build/bench/stress_save.spice

* test mode 00
vtest1 test1_source 0 0
vtest0 test0_source 0 0

* light, heavy, light again, with 100 ns edges
iref 0 load_ref pwl(0 10u {t_up} 10u {t_up+100n} 300u {t_down} 300u {t_down+100n} 10u)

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
