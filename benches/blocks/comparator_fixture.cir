* Comparator bench fixture

* Supplies
VSUPPLY VIN_SRC 0 {vin_level}
RSUPPLY VIN_SRC VIN 0.5
VLOGIC VDD 0 {vlogic}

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
XDIV VOUT TAPI 0 divider
XCMP VIN 0 TAPI VREF IBIAS OUT comparator
XMUX VIN 0 TAPI TAP 0 VIN test_mux

* Tester channel on TAP
RTAP TAP 0 1G
CTAP TAP 0 10p

* Next stage and its estimated load
XLEVEL VDD VIN 0 OUT ABOVE level_down
CABOVE ABOVE 0 10f
