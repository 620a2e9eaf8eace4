* Kahlift pin pull-down

.subckt pulldown PIN VDD VSS

* Long channel on VDD sinks 0.4 to 1.8 uA with the pin high, so a 1 kOhm driver
* loses under 2 mV, and about 500 kOhm holds an open pin low.
XMPD PIN VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pulldown
