* Kahlift supply sequencing and a second reset
.param t_ramp=2u t_bias=1u ibias_level=2u t_late=3u t_release=7u t_stop=35u

* Runs
* First VDD comes up t_late after VIN, the rail starts, and reset is asserted
* again for 2 us while it regulates. Then VIN comes up t_late after VDD. Reset is
* held until both supplies are up, and the clock starts with the later supply.

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include build/bench/stress_save.spice

.param t_vdd_delay=3u t_vin_delay=0 t_clock=5u t_reset_again=23u t_release_again=25u

* test mode 00
vtest1 test1_source 0 0
vtest0 test0_source 0 0

iref 0 load_ref 300u

.save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vload) v(xdut.bota) v(xdut.botb) v(cmp) v(tap)
.tran 50n {t_stop}

.control
set num_threads=1
set filetype=binary

* run with VDD late, then a second reset
run
rusage
write vdd_late.raw

* run again with VIN late and no second reset
alterparam t_vdd_delay=0
alterparam t_vin_delay=3u
alterparam t_reset_again=1
alterparam t_release_again=2
alterparam t_stop=29u
reset
run
rusage
write vin_late.raw
.endc
.end
