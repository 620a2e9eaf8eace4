* Kahlift start-up with the bias current late
.param t_ramp=2u ibias_level=2u t_release=5u t_bias=35u t_stop=50u

* The bias stays absent for 30 us after reset release, so the first part of the
* run is the start-up with no bias at all and the rest the start-up once it arrives.

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include build/bench/stress_save.spice

* test mode 00
vtest1 test1_source 0 0
vtest0 test0_source 0 0

iref 0 load_ref 300u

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
