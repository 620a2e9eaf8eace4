* Kahlift start-up with the bias current missing or late
.param t_ramp=2u t_bias=1u ibias_level=0 t_release=8u
.param t_stop=60u

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include build/bench/stress_save.spice

* test mode 00
vtest1 test1_source 0 0
vtest0 test0_source 0 0

iref 0 load_ref 300u

.save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vload) v(xdut.bota) v(xdut.botb)
.tran 10n {t_stop} 0 10n

.control
set num_threads=1
set filetype=binary

* run with no bias current at all
run
write bias_absent.raw

* run again with the bias arriving 30 us after reset release
alterparam ibias_level=2u
alterparam t_bias=38u
reset
run
write bias_late.raw
.endc
.end
