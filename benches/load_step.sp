* Kahlift load step from 10 uA to 300 uA and back
.param t_ramp=2u t_bias=1u ibias_level=2u t_release=8u test1=0 test0=0
.param t_up=70u t_down=100u t_stop=150u t_settle=20u

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include build/bench/stress_save.spice

* light, heavy, light again, with 100 ns edges
iref 0 load_ref pwl(0 10u {t_up} 10u {t_up+100n} 300u {t_down} 300u {t_down+100n} 10u)

.save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vload) v(xdut.bota) v(xdut.botb)
.tran 10n {t_stop} 0 10n

.control
set num_threads=1
set filetype=binary
run
write rail.raw
.endc
.end
