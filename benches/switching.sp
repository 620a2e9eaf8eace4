* Kahlift regulation with the gate driver switching
.param t_measure=5u t_stop=21u

.include benches/include/load.spice
.include spice/kahlift.spice
.include benches/include/rail.spice
.include benches/include/settled.spice
.include build/bench/stress_save.spice

* Toggle the driver
* The 2000/0.5 um switch gate takes its charge from VOUT on every rising
* output, at 250 kHz from reset release. The window holds four of its periods.
.param drive_high=5.0 t_drive=0.5u

* test mode 00
vtest1 test1_source 0 0
vtest0 test0_source 0 0

iref 0 load_ref 300u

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
