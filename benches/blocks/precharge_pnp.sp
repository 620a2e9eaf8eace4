* Precharge through the p+ to n-well junction as a vertical PNP

* Corner
* A corner loop such as make's run_corners rewrites these three lines.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd_v=1.8 vin_v=3.3
.temp 27

* Emitter area of the old junction
* The diode_pd2nw_11v0 junction was 4600 um^2 of p+ in an n-well on VOUT. Its
* emitter is 398 kit PNPs of 3.4x3.4 um, with the collector on the substrate.
.param pnp_count=398

* Supply and reset load, PNP case
VVIN vin_source 0 {vin_v}
RVIN vin_source vin 0.5
XQPRE substrate vout vin sky130_fd_pr__pnp_05v5_W3p40L3p40 m={pnp_count}
VSUB substrate 0 0
ILOAD vout 0 300u

* Same load on the diode model that the netlist carried
VVIN_DIODE diode_source 0 {vin_v}
RVIN_DIODE diode_source vin_diode 0.5
XDPRE vin_diode vout_diode sky130_fd_pr__diode_pd2nw_11v0 area=4600 perim=272 rs_int=0
ILOAD_DIODE vout_diode 0 300u

.control
set num_threads=1
op

* Report the PNP case
let vin_ma = -1000 * i(vvin)
let substrate_ma = 1000 * i(vsub)
let substrate_pct = 100 * substrate_ma / vin_ma
let beta = substrate_ma / 0.3
let precharge_v = v(vout)
let drop_v = v(vin) - v(vout)
echo "precharge_v = $&precharge_v"
echo "precharge_drop_v = $&drop_v"
echo "vin_ma = $&vin_ma"
echo "substrate_ma = $&substrate_ma"
echo "substrate_pct = $&substrate_pct"
echo "beta = $&beta"

* Report the diode model for comparison
let diode_precharge_v = v(vout_diode)
let diode_vin_ma = -1000 * i(vvin_diode)
echo "diode_precharge_v = $&diode_precharge_v"
echo "diode_vin_ma = $&diode_vin_ma"
.endc
.end
