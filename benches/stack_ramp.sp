* Kahlift sense core leaker stack under a fast supply ramp

* supplies ramp together, bias absent
vvin vin 0 pwl(0 0 2u {vdd})
vforce force 0 pwl(0 0 2u {vdd - 0.6})
rforce force vout 10
vvref vref_source 0 1.2
rvref vref_source vref 1k
cvref vref 0 2p
rbias ibias 0 10meg
cbias ibias 0 2p

* core with the rail's loads
xsense vout vin 0 vref ibias tapi above sense
cwire tapi 0 25f
cabove above 0 15f

.control
set num_threads=1
tran 2n 10u
let kr1 = v(xsense.kr1) - v(vin)
let kr2 = v(xsense.kr2) - v(vin)
let ks1 = v(xsense.ks1) - v(vin)
let ks2 = v(xsense.ks2) - v(vin)
let ks3 = v(xsense.ks3) - v(vin)
let worst = vecmax(kr1)
if vecmax(kr2) > worst
  let worst = vecmax(kr2)
end
if vecmax(ks1) > worst
  let worst = vecmax(ks1)
end
if vecmax(ks2) > worst
  let worst = vecmax(ks2)
end
if vecmax(ks3) > worst
  let worst = vecmax(ks3)
end
let stack_over_vin_mv = 1000*worst
echo "stack_over_vin_mv = $&stack_over_vin_mv"
.endc
.end
