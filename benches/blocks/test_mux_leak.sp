* Test multiplexer leakage and settling

.control
set num_threads=1
set benchdir = /work/main/benches/blocks
set spicedir = /work/main/spice

* Build the ff_hot tap with the multiplexer behind a current probe
circbyline * test multiplexer ff_hot
circbyline .lib $benchdir/corners.lib ff_hot
circbyline .include $spicedir/divider.spice
circbyline .include $spicedir/comparator.spice
circbyline .include $spicedir/test_mux.spice
circbyline .include $spicedir/level_down.spice
circbyline VSUPPLY VIN_SRC 0 3.6
circbyline RSUPPLY VIN_SRC VIN 0.5
circbyline VLOGIC VDD 0 1.98
circbyline VREFSRC VREF_SRC 0 1.2
circbyline RREF VREF_SRC VREF 1k
circbyline CREF VREF 0 2p
circbyline IBIASSRC 0 IBIAS 2u
circbyline RBIAS IBIAS 0 10Meg
circbyline CBIAS IBIAS 0 2p
circbyline VFORCE VFORCE_SRC 0 4.97
circbyline RFORCE VFORCE_SRC VOUT 10
circbyline ITEST 0 TAPI 0
circbyline XDIV VOUT TAPI 0 divider
circbyline XCMP VIN 0 TAPI VREF IBIAS OUT comparator
circbyline XLEVEL VDD VIN 0 OUT ABOVE level_down
circbyline CABOVE ABOVE 0 10f
circbyline VPROBE TAPI TAPI_MUX 0
circbyline XMUX VIN 0 TAPI_MUX TAP EN ENB test_mux
circbyline VEN EN 0 pwl(0 0 20u 0 20.001u 3.6)
circbyline VENB ENB 0 pwl(0 3.6 20u 3.6 20.001u 0)
circbyline RTAP TAP 0 1G
circbyline CTAP TAP 0 10p
circbyline .temp 125
circbyline .end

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
let shift_uv = leak_na * 1e-9 * tap_resistance * 1e6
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
let pin_error_uv = (tap_on - tapi_on) * 1e6
let load_shift_uv = (tapi_on - tap_before) * 1e6
echo "mux_on_pin_error_uv = $&pin_error_uv"
echo "mux_on_tap_shift_uv = $&load_shift_uv"
quit
.endc

.end
