* Kahlift start-up from reset release at 300 uA
.param t_ramp=2u t_bias=1u ibias_level=2u t_release=4u
* The slowest start-up (ss_cold, 3.0 V) reaches the window 10.3 us after release, so the
* run ends 5.7 us, about seven skip cycles, after it
.param t_stop=20u

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include build/bench/stress_save.spice

* test mode 00
vtest1 test1_source 0 0
vtest0 test0_source 0 0

iref 0 load_ref 300u

.save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vload) v(xdut.bota) v(xdut.botb)

* leaker stack nodes of the sense core, named alike in the extracted core
.save v(xdut.xsense.kr1) v(xdut.xsense.kr2) v(xdut.xsense.ks1) v(xdut.xsense.ks2) v(xdut.xsense.ks3)

.tran 50n {t_stop}

.control
set num_threads=1
set filetype=binary
run
rusage
write rail.raw
.endc
.end
