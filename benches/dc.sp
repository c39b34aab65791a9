* dc: trip points, hysteresis and enable level of kontrip_sensor, judged by continuation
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

* FINE PASSES, only where both coarse jumps were found
* Each direction runs a 0.5 mV pass through its jump, a 0.35 mV pass that confirms it, and the 0.5 mV pass again
* up to its last point before the jump. The post script counts the fallback notes of that rerun beyond those of
* its start point alone, which gets the same fresh operating point after a reset.
if $rise_past > 0 and $fall_past > 0

  * FALLING, from 5 mV above the first coarse point past the rising jump
  let start = $rise_past + 0.005
  set fall_start = $&start
  let stop = $fall_past - 0.002
  set fall_stop = $&stop
  dc vs $fall_start $fall_stop -0.0005
  wrdata dc_fall_a.txt $columns
  set fall_last = 0
  set fall_next = 0
  let i = 1
  while i < length(v(vstore))
    if v(pump_en)[i] > v(vstore)[i] / 2
      let last = v(vstore)[i - 1]
      set fall_last = $&last
      let next = v(vstore)[i]
      set fall_next = $&next
      break
    end
    let i = i + 1
  end
  if $fall_next > 0
    let stop = $fall_next - 0.001
    set fall_confirm = $&stop
    dc vs $fall_start $fall_confirm -0.00035
    wrdata dc_fall_b.txt $columns
    reset
    echo "dc: fall start begins"
    dc vs $fall_start $fall_start -0.0005
    echo "dc: fall start ends"
    reset
    echo "dc: fall rerun begins"
    dc vs $fall_start $fall_last -0.0005
    echo "dc: fall rerun ends"
    wrdata dc_fall_rerun.txt $columns
  end

  * RISING, from 5 mV below the falling pass's first point past its jump
  alterparam x_start=3.3
  reset
  if $fall_next > 0
    let start = $fall_next - 0.005
  else
    let start = $fall_past - 0.005
  end
  set rise_start = $&start
  let stop = $rise_past + 0.002
  set rise_stop = $&stop
  dc vs $rise_start $rise_stop 0.0005
  wrdata dc_rise_a.txt $columns
  set rise_last = 0
  set rise_next = 0
  let i = 1
  while i < length(v(vstore))
    if v(pump_en)[i] < v(vstore)[i] / 2
      let last = v(vstore)[i - 1]
      set rise_last = $&last
      let next = v(vstore)[i]
      set rise_next = $&next
      break
    end
    let i = i + 1
  end
  if $rise_next > 0
    let stop = $rise_next + 0.001
    set rise_confirm = $&stop
    dc vs $rise_start $rise_confirm 0.00035
    wrdata dc_rise_b.txt $columns
    reset
    echo "dc: rise start begins"
    dc vs $rise_start $rise_start 0.0005
    echo "dc: rise start ends"
    reset
    echo "dc: rise rerun begins"
    dc vs $rise_start $rise_last 0.0005
    echo "dc: rise rerun ends"
    wrdata dc_rise_rerun.txt $columns
  end
end

* LOW RANGE, for the enable level from 1.5 V
* A unique branch, where points at the cold corners fail Newton's default 50 iterations and fall back to gmin
* stepping at ten times the cost. More iterations give the same points.
alterparam x_start=3.3
reset
option itl2=200
dc vs 1.5 2.8 0.05
wrdata dc_low.txt $columns
.endc
.end
