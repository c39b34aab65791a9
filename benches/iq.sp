* iq: supply current of kontrip_sensor at the monitored node's level, in both output states
* Per-kit values come from bench_params.spice: trip_pred and fall_pred (V), cload (F). The level is the corner's vdd.

xdut vstore vref pump_en 0 kontrip_sensor
vs vstore offset {vdd}
voffset offset 0 0
vr vref 0 {vref_level}
cl pump_en 0 {cload}

* the level, written out beside the sweeps
vlevel level 0 {vdd}

* VREF raised by this much moves both trips about 100 mV over the level, so PUMP_EN can only be high there
.param vref_level=1.2 vref_raise=0.04
.csparam vref_high={vref_level + vref_raise}
.csparam vref_low={vref_level}

* Each pass starts 100 mV past both predicted trips, where only one branch exists, and ends on the level in 20
* steps by continuation. The offset source carries the sweep, so the last point lies on the level itself.
.param x_start=0
.nodeset v(xdut.x)={x_start}
.csparam from_below={min(trip_pred, fall_pred) - 0.1 - vdd}
.csparam from_above={max(trip_pred, fall_pred) + 0.1 - vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set columns = "v(vstore) v(pump_en) i(vs) i(vr) v(vref) v(level)"

* PUMP_EN HIGH, VREF raised and the level approached from below
alterparam x_start=3.3
reset
alter vr dc = $&vref_high
let step = -from_below / 20
dc voffset $&from_below 0 $&step
wrdata iq_high.txt $columns

* PUMP_EN LOW, VREF at its level and the level approached from above
alterparam x_start=0
reset
alter vr dc = $&vref_low
let step = -from_above / 20
dc voffset $&from_above 0 $&step
wrdata iq_low.txt $columns
.endc
.end
