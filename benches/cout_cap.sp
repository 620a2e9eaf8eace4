* Kahlift output capacitor alone, its capacitance at 1 MHz

* VOUT biased at the regulated 5 V with a 1 V small-signal source
vvout vout 0 dc 5 ac 1
xdut vout 0 cout

.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vvout)))/(2*pi*1e6)
let capacitance_nf = capacitance*1e9
echo "capacitance_nf = $&capacitance_nf"
.endc
.end
