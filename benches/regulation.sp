* Kahlift regulation over whole skip cycles
.param t_ramp=2u t_bias=1u ibias_level=2u t_release=8u
.param t_measure=25u

* Run length
* The no-load skip cycle runs about 30 us, so that row keeps 110 us for three
* whole cycles. At 10 uA a cycle lasts under 9 us (ff_hot, 3.6 V), so 60 us
* leaves at least three whole cycles after t_measure.
.param t_stop={iload < 5u ? 110u : iload < 50u ? 60u : 45u}

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include build/bench/stress_save.spice

* test mode 00
vtest1 test1_source 0 0
vtest0 test0_source 0 0

* row load current into the sink mirror
iref 0 load_ref {iload}

.save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vload) i(vreset) v(reset_source) v(xdut.bota) v(xdut.botb)
.tran 10n {t_stop} 0 10n

.control
set num_threads=1
set filetype=binary
run
write rail.raw
.endc
.end
