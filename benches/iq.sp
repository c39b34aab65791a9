* iq: the DC passes of kontrip_sensor to the monitored node's level, for benches/iq.py, which holds each state
* Per-kit values come from bench_params.spice: trip_pred and fall_pred (V), cload (F). The level is the corner's vdd.

xdut vstore vref pump_en 0 kontrip_sensor
vs vstore offset {vdd}
voffset offset 0 0
vr vref 0 1.2
cl pump_en 0 {cload}

* the level and the PUMP_EN level that ends the rising pass, written out beside the sweeps
vlevel level 0 {vdd}
vedge edge 0 {0.4 * vdd}

* Each pass starts 100 mV past both predicted trips, where only one branch exists, and follows it by continuation.
* The offset source carries the sweep. The rising pass steps 1 mV from a whole number of mV under the level, so the
* level is one of its points, and goes on to the first point past its jump.
.param x_start=0
.nodeset v(xdut.x)={x_start}
.csparam from_below={-ceil((vdd - min(trip_pred, fall_pred) + 0.1) * 1000) / 1000}
.csparam from_above={max(trip_pred, fall_pred) + 0.1 - vdd}
.csparam to_top={3.3 - vdd}

.control
set filetype=binary
option numdgt=10

* PUMP_EN HIGH, from below through the level to the rising jump
alterparam x_start=3.3
reset
stop when v(pump_en) < v(edge)
dc voffset $&from_below $&to_top 0.001
delete all
write iq_rise.raw

* PUMP_EN LOW, from above to the level in 20 steps
alterparam x_start=0
reset
let step = -from_above / 20
dc voffset $&from_above 0 $&step
write iq_fall.raw
.endc
.end
