* delay: decision delay of kontrip_sensor at 50 mV overdrive, and its trips on 1 V/ms ramps
* Per-kit values come from bench_params.spice: trip_pred and fall_pred (V), cload (F).

xdut vstore vref pump_en 0 kontrip_sensor
vs vstore 0 pwl(0 0 1 0)
vr vref 0 {vref_level}
cl pump_en 0 {cload}

* the trip that each transient is set around, written out beside it
vtrip trip 0 0

.param vref_level=1.2
.param overdrive=0.05 step_time=100n settle=2m watch=200u
.param ramp_rate=1000 ramp_high=3.3 ramp_hold=10m ramp_past=0.1

* Time steps. The ramp up gets a PWL corner every ramp_grid from the search's low end on and the ramp down from the
* top on, which bounds the step there and lets the hold and the way up from 0 V take long steps. On the extracted netlists at tt 27, ff 85 and ss -40 C
* this holds both ramp trips within 0.07 mV of runs at 0.2 us steps throughout, where steps of 2 us without the
* corners put sky130's trips at ff 85 C up to 3.9 mV off. The steps' delays hold within 0.3 % of 0.1 us steps at tt
* 27 C. The last corner stays half a grid step or more before the ramp's end, since ngspice rounds the times it is
* given to six digits.
.param step_tmax=20u ramp_tmax=100u ramp_grid=5u
.csparam overdrive={overdrive}
.csparam step_time={step_time}
.csparam settle={settle}
.csparam watch={watch}
.csparam ramp_rate={ramp_rate}
.csparam ramp_high={ramp_high}
.csparam ramp_hold={ramp_hold}
.csparam ramp_past={ramp_past}
.csparam step_tmax={step_tmax}
.csparam ramp_tmax={ramp_tmax}
.csparam ramp_grid={ramp_grid}

* The search runs 100 mV past both predicted trips each way, from where only one branch exists, by continuation
.param x_start=0
.nodeset v(xdut.x)={x_start}
.csparam search_low={min(trip_pred, fall_pred) - 0.1}
.csparam search_high={max(trip_pred, fall_pred) + 0.1}
.csparam search_step=1m

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set columns = "v(vstore) v(pump_en) v(trip)"

* SEARCH, each trip the middle of the step over its jump
* Each analysis makes a new current plot, so the trips are kept as variables. The levels come from the sweep's
* own grid, since a point that fails gmin and source stepping can come back with VSTORE at 0 V (SG13G2 ff -40 C).
alterparam x_start=3.3
reset
set sweep_low = $&search_low
set sweep_high = $&search_high
dc vs $sweep_low $sweep_high $&search_step
wrdata delay_search_rise.txt $columns
set trip_rise = 0
let i = 1
while i < length(v(pump_en))
  let level = $sweep_low + i * search_step
  if v(pump_en)[i] < level / 2
    let trip = level - search_step / 2
    set trip_rise = $&trip
    break
  end
  let i = i + 1
end

alterparam x_start=0
reset
let down = -search_step
dc vs $sweep_high $sweep_low $&down
wrdata delay_search_fall.txt $columns
set trip_fall = 0
let i = 1
while i < length(v(pump_en))
  let level = $sweep_high - i * search_step
  if v(pump_en)[i] > level / 2
    let trip = level + search_step / 2
    set trip_fall = $&trip
    break
  end
  let i = i + 1
end

if $trip_rise > 0 and $trip_fall > 0

  * RISING STEP, from the unique branch up to 50 mV under the trip, settled there
  alterparam x_start=3.3
  reset
  let near = $trip_rise - overdrive
  let past = $trip_rise + overdrive
  let t_near = (near - $sweep_low) / ramp_rate
  let t_step = t_near + settle
  let t_past = t_step + step_time
  let t_end = t_past + watch
  alter vtrip dc = $trip_rise
  alter @vs[pwl] = [ 0 $sweep_low $&t_near $&near $&t_step $&near $&t_past $&past $&t_end $&past ]
  tran 10n $&t_end $&t_near $&step_tmax
  wrdata delay_rise.txt $columns

  * FALLING STEP
  alterparam x_start=0
  reset
  let near = $trip_fall + overdrive
  let past = $trip_fall - overdrive
  let t_near = ($sweep_high - near) / ramp_rate
  let t_step = t_near + settle
  let t_past = t_step + step_time
  let t_end = t_past + watch
  alter vtrip dc = $trip_fall
  alter @vs[pwl] = [ 0 $sweep_high $&t_near $&near $&t_step $&near $&t_past $&past $&t_end $&past ]
  tran 10n $&t_end $&t_near $&step_tmax
  wrdata delay_fall.txt $columns

  * RAMP UP FROM 0 V, written from the search's low end
  reset
  let top = $trip_rise + ramp_past
  let t_top = top / ramp_rate
  let t_from = $sweep_low / ramp_rate
  alter vtrip dc = $trip_rise
  set points = ( 0 0 $&t_from $sweep_low )
  let count = floor((top - $sweep_low) / (ramp_rate * ramp_grid) - 0.5)
  let k = 1
  while k <= count
    let t_point = t_from + k * ramp_grid
    let v_point = $sweep_low + k * ramp_grid * ramp_rate
    set points = ( $points $&t_point $&v_point )
    let k = k + 1
  end
  set points = ( $points $&t_top $&top )
  alter @vs[pwl] = [ $points ]
  tran 1u $&t_top $&t_from $&ramp_tmax
  wrdata delay_ramp_rise.txt $columns

  * RAMP DOWN AFTER A HOLD AT THE TOP
  reset
  let bottom = $trip_fall - ramp_past
  let t_bottom = ramp_hold + (ramp_high - bottom) / ramp_rate
  alter vtrip dc = $trip_fall
  set points = ( 0 $&ramp_high $&ramp_hold $&ramp_high )
  let count = floor((ramp_high - bottom) / (ramp_rate * ramp_grid) - 0.5)
  let k = 1
  while k <= count
    let t_point = ramp_hold + k * ramp_grid
    let v_point = ramp_high - k * ramp_grid * ramp_rate
    set points = ( $points $&t_point $&v_point )
    let k = k + 1
  end
  set points = ( $points $&t_bottom $&bottom )
  alter @vs[pwl] = [ $points ]
  tran 1u $&t_bottom $&ramp_hold $&ramp_tmax
  wrdata delay_ramp_fall.txt $columns
end
.endc
.end
