* Comparator bench fixture

* Supplies
* VIN starts at vin_start times its level and reaches the level at 10 us.
VSUPPLY VIN_SRC 0 pwl(0 {vin_start*vin_v} 10u {vin_v})
RSUPPLY VIN_SRC VIN 0.5
VLOGIC VDD_SRC 0 {vdd_v}
RLOGIC VDD_SRC VDD 0.5

* Reference and bias pins
VREFSRC VREF_SRC 0 1.2
RREF VREF_SRC VREF 1k
CREF VREF 0 2p
IBIASSRC 0 IBIAS {ibias_level}
RBIAS IBIAS 0 10Meg
CBIAS IBIAS 0 2p

* Forcing resistor on the rail
RFORCE VFORCE_SRC VOUT 10

* Blocks under test, test multiplexer off
XSENSE VOUT VIN 0 VREF IBIAS TAPI OUT sense
CTAPI TAPI 0 25f $ estimated wire load, as in the rail
XMUX VIN 0 TAPI TAP 0 VIN test_mux

* Tester channel on TAP
RTAP TAP 0 1G
CTAP TAP 0 10p

* Next stage and its estimated load
COUT OUT 0 15f $ estimated wire load, as in the rail
XLEVEL VDD VIN 0 OUT ABOVE level_down
CABOVE ABOVE 0 10f
