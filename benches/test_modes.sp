* Kahlift single-branch test modes at 100 uA
.param t_ramp=2u t_bias=1u ibias_level=2u t_release=8u test1=1 test0=0
.param t_measure=40u t_stop=70u

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include build/bench/stress_save.spice

iref 0 load_ref 100u

.save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vload) v(xdut.bota) v(xdut.botb)
.tran 10n {t_stop} 0 10n

.control
set num_threads=1
set filetype=binary

* branch A alone, mode 10
run
write mode_a.raw

* branch B alone, mode 11
alterparam test0=1
reset
run
write mode_b.raw
.endc
.end
