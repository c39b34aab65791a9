* dc: the DC passes of kontrip_sensor, for benches/dc.py, which proves each jump with benches/dc_hold.sp
* Per-kit values come from bench_params.spice: trip_pred (V), tap_ratio (k/N), cload (F).

xdut vstore vref pump_en 0 kontrip_sensor
vs vstore 0 2.8
vr vref 0 1.2
cl pump_en 0 {cload}

* the bench's constants, written out beside the sweeps
vpred pred 0 {trip_pred}
vratio ratio 0 {tap_ratio}

* Set x to the side each sweep comes from. A fresh operating point inside the bistable band can land on either
* branch, so every fine pass starts where only one branch exists and follows it by continuation.
.param x_start=3.3
.nodeset v(xdut.x)={x_start}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set columns = "v(vstore) v(pump_en) v(xdut.tap) v(pred) v(ratio)"
* drain and source of the top M_div device, on the coarse passes only
set div_top = "v(xdut.x) v(xdut.mdiv1_1)"

* LOW RANGE, for the enable level from 1.5 V
* A unique branch, where points at the cold corners fail Newton's default 50 iterations and fall back to gmin
* stepping at ten times the cost. More iterations give the same points.
option itl2=200
dc vs 1.5 2.8 0.05
wrdata dc_low.txt $columns
option itl2=50

* COARSE PASSES, 10 mV, to find both jumps
dc vs 2.8 3.3 0.01
wrdata dc_coarse_rise.txt $columns $div_top
set rise_past = 0
let i = 0
while i < length(v(vstore))
  if v(pump_en)[i] < v(vstore)[i] / 2
    let past = v(vstore)[i]
    set rise_past = $&past
    break
  end
  let i = i + 1
end

alterparam x_start=0
reset
dc vs 3.3 2.8 -0.01
wrdata dc_coarse_fall.txt $columns $div_top
set fall_past = 0
let i = 0
while i < length(v(vstore))
  if v(pump_en)[i] > v(vstore)[i] / 2
    let past = v(vstore)[i]
    set fall_past = $&past
    break
  end
  let i = i + 1
end

* FINE PASSES, 0.5 mV, each from where only one branch exists and stopped just past its jump
* Each writes every vector in binary, so that dc.py can start the hold at the last point before the jump from
* that point's own solution. The stop thresholds lie past VSTORE/2 over the whole sweep range.
if $rise_past > 0 and $fall_past > 0
  set filetype=binary

  * FALLING, from 5 mV above the first coarse point past the rising jump
  let start = $rise_past + 0.005
  set fall_start = $&start
  echo "dc: fall pass begins"
  stop when v(pump_en) > 1.8
  dc vs $fall_start 2.8 -0.0005
  echo "dc: fall pass ends"
  delete all
  write dc_fall.raw
  let last = length(v(vstore)) - 1
  if v(pump_en)[last] > v(vstore)[last] / 2
    let fall_next = v(vstore)[last]
  else
    let fall_next = $fall_past
  end

  * RISING, from 5 mV below the falling pass's first point past its jump
  alterparam x_start=3.3
  reset
  let start = fall_next - 0.005
  set rise_start = $&start
  echo "dc: rise pass begins"
  stop when v(pump_en) < 1.2
  dc vs $rise_start 3.3 0.0005
  echo "dc: rise pass ends"
  delete all
  write dc_rise.raw
end

.endc
.end
