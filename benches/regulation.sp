* Kahlift regulation over whole skip cycles
.param t_measure=5u

* Run length
* At 300 uA the window holds 20 us of bursts. At 10 uA a skip cycle lasts up to
* 17 us (ff_hot, 3.6 V), so 35 us holds two whole cycles. With no load a cycle
* runs about 30 us, and the first one after the settled start is left out.
.param t_stop={iload < 5u ? 95u : iload < 50u ? 40u : 25u}

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include benches/include/settled.spice
.include build/bench/stress_save.spice

* test mode 00
vtest1 test1_source 0 0
vtest0 test0_source 0 0

* row load current into the sink mirror
iref 0 load_ref {iload}

.save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vload) i(vreset) v(reset_source) v(xdut.bota) v(xdut.botb)
.tran 50n {t_stop}

.control
set num_threads=1
set filetype=binary
run
rusage
write rail.raw
.endc
.end
