* Kahlift with TEST1, TEST0 and RESET_N left open
.param t_ramp=2u t_bias=1u ibias_level=2u t_release=5u
.param t_measure=19u t_stop=27u

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include build/bench/stress_save.spice

* Leave the pins open
* The sources stay on the far side of 1 TOhm, so each pin is held by its
* pull-down, its pad and the logic input alone. The tester's clock runs from
* t = 0, through the supply ramp.
.param r_test_pin=1e12 t_clock=0
cpad_test1 test1 0 1.5p
cpad_test0 test0 0 1.5p
cpad_reset reset_n 0 1.5p
vtest1 test1_source 0 0
vtest0 test0_source 0 0

iref 0 load_ref 300u

.save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vload) i(vreset) v(reset_source) v(xdut.bota) v(xdut.botb)
.save v(test1) v(test0) v(reset_n) v(xdut.en_a) v(xdut.en_b) v(xdut.mux_en) v(xdut.gclk)
.tran 50n {t_stop}

.control
set num_threads=1
set filetype=binary

* run with the test pins open and reset released
run
rusage
write tests_open.raw

* run again with RESET_N open too
alterparam r_reset_pin=1e12
alterparam t_stop=13u
reset
run
rusage
write all_open.raw
.endc
.end
