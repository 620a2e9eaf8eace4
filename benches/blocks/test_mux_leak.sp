* Test multiplexer leakage and settling

* Corner
* scripts/crossings.py rewrites these three lines for each crossing it runs.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd_v=1.98 vin_v=3.6
.temp 125

.include ../../spice/sense.spice
.include ../../spice/test_mux.spice
.include ../../spice/level_down.spice

* Supplies, reference and bias
VSUPPLY VIN_SRC 0 {vin_v}
RSUPPLY VIN_SRC VIN 0.5
VLOGIC VDD_SRC 0 {vdd_v}
RLOGIC VDD_SRC VDD 0.5
VREFSRC VREF_SRC 0 1.2
RREF VREF_SRC VREF 1k
CREF VREF 0 2p
IBIASSRC 0 IBIAS 2u
RBIAS IBIAS 0 10Meg
CBIAS IBIAS 0 2p

* Rail forced at the trip
VFORCE VFORCE_SRC 0 4.97
RFORCE VFORCE_SRC VOUT 10

* Sense core with a test current into the tap
ITEST 0 TAPI 0
XSENSE VOUT VIN 0 VREF IBIAS TAPI OUT sense
CTAPI TAPI 0 25f $ estimated wire load, as in the rail
COUT OUT 0 15f $ estimated wire load, as in the rail
XLEVEL VDD VIN 0 OUT ABOVE level_down
CABOVE ABOVE 0 10f

* Multiplexer behind a current probe, turned on at 20 us
VPROBE TAPI TAPI_MUX 0
XMUX VIN 0 TAPI_MUX TAP EN ENB test_mux
VEN EN 0 pwl(0 0 20u 0 20.001u {vin_v})
VENB ENB 0 pwl(0 {vin_v} 20u {vin_v} 20.001u 0)
RTAP TAP 0 1G
CTAP TAP 0 10p

.control
set num_threads=1

* Measure the off-state leak and the tap source resistance
op
let leak_na = i(vprobe) * 1e9
let tap_idle = v(tapi)
set leak_na = "$&leak_na"
set tap_idle = "$&tap_idle"
alter itest dc = 10n
op
let leak_na = $leak_na
let tap_resistance = (v(tapi) - $tap_idle) / 10e-9
let shift_uv = abs(leak_na) * 1e-9 * tap_resistance * 1e6
let tap_resistance_k = tap_resistance / 1000
echo "mux_off_leak_na = $&leak_na"
echo "tap_resistance_kohm = $&tap_resistance_k"
echo "mux_off_tap_shift_uv = $&shift_uv"
alter itest dc = 0

* Turn the multiplexer on and settle for 20 us
tran 10n 40u
meas tran tap_before find v(tapi) at=19u
meas tran tapi_on find v(tapi) at=40u
meas tran tap_on find v(tap) at=40u
let pin_error_uv = abs(tap_on - tapi_on) * 1e6
let load_shift_uv = abs(tapi_on - tap_before) * 1e6
echo "mux_on_pin_error_uv = $&pin_error_uv"
echo "mux_on_tap_shift_uv = $&load_shift_uv"
quit
.endc

.end
