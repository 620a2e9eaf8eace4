* Pump open-loop bench

* Corner
* scripts/crossings.py rewrites these three lines for each crossing it runs.
* The pump has no logic supply, so vdd_v is unused.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd_v=1.8 vin_v=3.3
.temp 27
.include ../../spice/phase_gen.spice
.include ../../spice/pump.spice
.include ../../spice/cout.spice

* Supply
VSUP VSRC 0 {vin_v}
RSUP VSRC VIN 0.5

* Clock through a level-shifter stand-in
* The clock is held low for the first 2 us so that VOUT precharges through the
* diode alone, as during reset.
VCLK CKSRC 0 PULSE(0 {vin_v} 2u 1n 1n 49n 100n)
RCLK CKSRC CKIN 50
XLS1P CKINB CKIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level-shifter output size
XLS1N CKINB CKIN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS2P CKH CKINB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XLS1
XLS2N CKH CKINB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Branch enables
RENA VIN ENAH 1k
RENB VIN ENBH 1k

* Blocks under test
XG VIN 0 CKH ENAH ENBH BOTA BOTB phase_gen
XP VIN VOUT BOTA BOTB 0 pump
XCO VOUT 0 cout

* Load mirror
* The reference steps from 100 uA to 300 uA at 32 us, so one run gives the
* output resistance from two load points. A cascode holds the copy within 2 %
* up to 6.5 V, because a plain copy at VOUT gains 10 to 25 % from drain-induced
* and impact-ionisation current. The sink is still sensed, not assumed.
IREF 0 NREF PWL(0 100u 32u 100u 32.05u 300u)
VCAS CASG 0 4
XMREF NREF NREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x min L for the copy
XMOUT LOADM NREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1 copy of XMREF
XMCAS LOADD CASG LOADM 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ long L against impact ionisation
VSENSE VOUT LOADD 0

* Gate-driver load on VOUT
* The inverter input is held low, so the 2000 um gate sits at VOUT. In this
* open-loop bench VOUT exceeds 5.5 V, so these load devices are overstressed
* and are left out of the stress figures.
XLDP LDRV 0 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ output-switch predriver
XLDN LDRV 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of XLDP
XSW_1 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 20x100 um output switch
XSW_2 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_3 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_4 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_5 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_6 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_7 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_8 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_9 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_10 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_11 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_12 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_13 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_14 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_15 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_16 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_17 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_18 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_19 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XSW_20 0 LDRV 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

.save v(VIN) v(VOUT) v(CKH) v(BOTA) v(BOTB) i(VSUP) i(VSENSE)
.save v(XP.TOPA) v(XP.TOPB) v(XP.WELLA) v(XP.WELLB)
.save v(XG.PA) v(XG.NA) v(XG.PB) v(XG.NB)

.control
set num_threads=1
echo "running transient"
tran 0.5n 52u 0 0.5n

* Name the nodes
let tstop = 52u
let tclk = 2u
let vsup = v(vin)
let topa = v(xp.topa)
let topb = v(xp.topb)
let wella = v(xp.wella)
let wellb = v(xp.wellb)

* Measure the precharge and both load points
* The capability is the load at which VOUT falls to the 4.97 V trip, found on
* the line through the two load points.
* The mirror output runs at VOUT, so its current is sensed rather than assumed.
meas tran vout_precharge_v avg v(vout) from=1.9u to=2u
meas tran vout_100u_v avg v(vout) from=31u to=32u
meas tran vout_100u_prev avg v(vout) from=30u to=31u
meas tran iload_100u_ua avg i(vsense) from=31u to=32u
meas tran vout_final_v avg v(vout) from=51u to=52u
meas tran vout_final_prev avg v(vout) from=50u to=51u
meas tran iload_final_ua avg i(vsense) from=51u to=52u
meas tran vin_mean_v avg v(vin) from=51u to=52u
meas tran vout_hi max v(vout) from=51u to=52u
meas tran vout_lo min v(vout) from=51u to=52u
let ripple_mv = 1000*(vout_hi - vout_lo)
let rout_kohm = (vout_100u_v - vout_final_v)/(iload_final_ua - iload_100u_ua)/1000
let rout_from_2vin_kohm = (2*vin_mean_v - vout_final_v)/iload_final_ua/1000
let iload_100u_ua = 1e6*iload_100u_ua
let iload_final_ua = 1e6*iload_final_ua
echo "vout_precharge_v = $&vout_precharge_v"
echo "vout_100u_v = $&vout_100u_v"
echo "iload_100u_ua = $&iload_100u_ua"
echo "vout_final_v = $&vout_final_v"
echo "iload_final_ua = $&iload_final_ua"
echo "rout_kohm = $&rout_kohm"
echo "rout_from_2vin_kohm = $&rout_from_2vin_kohm"
let capability_ua = iload_final_ua + 1000*(vout_final_v - 4.97)/rout_kohm
let precharge_drop_v = vin_mean_v - vout_precharge_v
echo "capability_ua = $&capability_ua"
echo "precharge_drop_v = $&precharge_drop_v"
echo "ripple_mv = $&ripple_mv"
let drift_100u_mv = 1000*(vout_100u_v - vout_100u_prev)
let drift_final_mv = 1000*(vout_final_v - vout_final_prev)
echo "settle_drift_100u_mv_per_us = $&drift_100u_mv"
echo "settle_drift_final_mv_per_us = $&drift_final_mv"

* Measure supply current
meas tran isup_startup_ma avg i(vsup) from=2u to=3u
meas tran isup_final_ma avg i(vsup) from=51u to=52u
let isup_startup_ma = -1000*isup_startup_ma
let isup_final_ma = -1000*isup_final_ma
let efficiency_pct = 100*vout_final_v*iload_final_ua/(vin_mean_v*isup_final_ma*1000)
echo "isup_startup_ma = $&isup_startup_ma"
echo "isup_final_ma = $&isup_final_ma"
echo "efficiency_pct = $&efficiency_pct"

* Measure edge skew over the last five cycles
* Each skew is taken as one trig/targ difference, because separate crossing
* times near 40 us keep only 10 ps of resolution once stored.
let vhalf = vin_mean_v/2
let skew = 0
let k = 1
while k le 5
  let tedge = tstop - 100n*k
  meas tran skew_up trig v(botb) val=$&vhalf fall=1 td=$&tedge targ v(bota) val=$&vhalf rise=1 td=$&tedge
  let tedge = tstop - 100n*k + 50n
  meas tran skew_down trig v(botb) val=$&vhalf rise=1 td=$&tedge targ v(bota) val=$&vhalf fall=1 td=$&tedge
  if abs(skew_up) gt skew
    let skew = abs(skew_up)
  end
  if abs(skew_down) gt skew
    let skew = abs(skew_down)
  end
  let k = k + 1
end
let skew_ns = skew*1e9
let skew_up_ns = skew_up*1e9
let skew_down_ns = skew_down*1e9
echo "skew_ns = $&skew_ns"
echo "skew_bota_rise_minus_botb_fall_ns = $&skew_up_ns"
echo "skew_bota_fall_minus_botb_rise_ns = $&skew_down_ns"

* Check device stress after the clock starts
* Every gate and junction of the two blocks is listed. The running maximum uses
* max(a, b) = (a + b + |a - b|)/2 because ngspice has no element-wise max.
let run = time ge tclk
let dtop = run*abs(topb - topa)
let gmax = dtop
let term = run*abs(topb - vsup)
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(topa - vsup)
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(topb - v(vout))
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(topa - v(vout))
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(topb - wella)
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(topa - wellb)
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(v(vout) - topa)
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(v(vout) - topb)
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(v(vout) - wella)
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(v(vout) - wellb)
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(topa - wella)
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(topb - wellb)
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(v(xg.pa) - v(bota))
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(v(xg.na) - v(bota))
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(v(xg.pb) - v(botb))
let gmax = 0.5*(gmax + term + abs(gmax - term))
let term = run*abs(v(xg.nb) - v(botb))
let gmax = 0.5*(gmax + term + abs(gmax - term))
let jmax = run*abs(wella)
let term = run*abs(wellb)
let jmax = 0.5*(jmax + term + abs(jmax - term))
let term = run*abs(v(vout))
let jmax = 0.5*(jmax + term + abs(jmax - term))
let term = run*abs(topa - vsup)
let jmax = 0.5*(jmax + term + abs(jmax - term))
let term = run*abs(topb - vsup)
let jmax = 0.5*(jmax + term + abs(jmax - term))
let term = run*abs(wella - topa)
let jmax = 0.5*(jmax + term + abs(jmax - term))
let term = run*abs(wellb - topb)
let jmax = 0.5*(jmax + term + abs(jmax - term))
let term = run*abs(wella - v(vout))
let jmax = 0.5*(jmax + term + abs(jmax - term))
let term = run*abs(wellb - v(vout))
let jmax = 0.5*(jmax + term + abs(jmax - term))
let term = run*abs(v(vout) - vsup)
let jmax = 0.5*(jmax + term + abs(jmax - term))
let term = run*abs(v(bota))
let jmax = 0.5*(jmax + term + abs(jmax - term))
let term = run*abs(v(botb))
let jmax = 0.5*(jmax + term + abs(jmax - term))
let topb_topa_max_v = vecmax(dtop)
let vgate_max_v = vecmax(gmax)
let vjunction_max_v = vecmax(jmax)
echo "topb_topa_max_v = $&topb_topa_max_v"
echo "vgate_max_v = $&vgate_max_v"
echo "vjunction_max_v = $&vjunction_max_v"
echo "bench done"
.endc

.end
