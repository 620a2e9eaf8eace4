* Kahlift phase generator alone: plate skew and driver dead time

* supply through its source impedance
vvin vin_source 0 {vdd}
rvin vin_source vin 0.5

* Shifted clock and branch enables
* CKH comes from a source with 1 ns edges, so the skew is the phase generator's
* own; the rail's shifter is judged with it in the rail's phase-skew rows.
vckh ckh 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
venah enah 0 {vdd}
venbh enbh 0 {vdd}

* Drivers and the pump's schematic as their plate load
* VOUT is held at 5 V, so every cycle moves a full packet as in regulation.
.include $ROOT/spice/pump.spice
xphase vin 0 ckh enah enbh bota botb phase_gen
xpump vin vout bota botb 0 pump
vvout vout_source 0 5
rvout vout_source vout 1

.save v(vin) v(ckh) v(bota) v(botb)
.save v(xphase.pa) v(xphase.na) v(xphase.pb) v(xphase.nb)
.tran 20p 520n 0 50p

.control
set num_threads=1
run

* Set thresholds from the supplies
* A driver device counts as on once its gate is 0.6 V past its source rail,
* the level that the dead time was sized against.
let vin_level = mean(v(vin))
let vhalf = vin_level/2
let on_level = 0.6
let pa_drive = v(vin) - v(xphase.pa)
let pb_drive = v(vin) - v(xphase.pb)
let na_drive = v(xphase.na)
let nb_drive = v(xphase.nb)

* Walk the last three clock cycles
let skew_rise = 0
let skew_fall = 0
let gap_a = 1
let gap_b = 1
let overlaps = 0
let k = 2
while k le 4
  let t_rise = 20n + 100n*k

* Pair the plate edges that one clock edge makes
* Each result is preset to a failing value, because a measure that finds no
* edge leaves the old value in place.
  let rise_pair = 1
  let fall_pair = 1
  meas tran rise_pair trig v(botb) val=$&vhalf fall=1 td=$&t_rise targ v(bota) val=$&vhalf rise=1 td=$&t_rise
  meas tran fall_pair trig v(botb) val=$&vhalf rise=1 td=$&t_rise targ v(bota) val=$&vhalf fall=1 td=$&t_rise
  if abs(rise_pair) gt abs(skew_rise)
    let skew_rise = rise_pair
  end
  if abs(fall_pair) gt abs(skew_fall)
    let skew_fall = fall_pair
  end

* Time each driver's break before its make
  let a_up = -1
  let a_down = -1
  let b_up = -1
  let b_down = -1
  meas tran a_up trig na_drive val=$&on_level fall=1 td=$&t_rise targ pa_drive val=$&on_level rise=1 td=$&t_rise
  meas tran a_down trig pa_drive val=$&on_level fall=1 td=$&t_rise targ na_drive val=$&on_level rise=1 td=$&t_rise
  meas tran b_up trig nb_drive val=$&on_level fall=1 td=$&t_rise targ pb_drive val=$&on_level rise=1 td=$&t_rise
  meas tran b_down trig pb_drive val=$&on_level fall=1 td=$&t_rise targ nb_drive val=$&on_level rise=1 td=$&t_rise
  let overlaps = overlaps + (a_up le 0) + (a_down le 0) + (b_up le 0) + (b_down le 0)
  if a_up lt gap_a
    let gap_a = a_up
  end
  if a_down lt gap_a
    let gap_a = a_down
  end
  if b_up lt gap_b
    let gap_b = b_up
  end
  if b_down lt gap_b
    let gap_b = b_down
  end

  let k = k + 1
end

* Report figures
let skew_rise_ns = skew_rise*1e9
let skew = skew_rise
if abs(skew_fall) gt abs(skew_rise)
  let skew = skew_fall
end
let skew_ns = skew*1e9
let skew_fall_ns = skew_fall*1e9
let gap_a_ns = gap_a*1e9
let gap_b_ns = gap_b*1e9
echo "skew_ns = $&skew_ns"
echo "bota_rise_skew_ns = $&skew_rise_ns"
echo "bota_fall_skew_ns = $&skew_fall_ns"
echo "gap_a_ns = $&gap_a_ns"
echo "gap_b_ns = $&gap_b_ns"
echo "overlap_edges = $&overlaps"
.endc
.end
