* dc_hold: a hold and a local ramp of kontrip_sensor from the DC point before one jump of the dc passes
* Run by benches/dc.py, which writes dc_hold.spice: the nodeset of the DC point, VSTORE held there for 2 ms and then
* ramped at 1 V/s with a 1 ms pause at every 0.5 mV grid point, and the PUMP_EN levels that end the run just after
* an edge.
* Per-kit values come from bench_params.spice: cload (F).

xdut vstore vref pump_en 0 kontrip_sensor
vr vref 0 1.2
cl pump_en 0 {cload}
.include dc_hold.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
stop when v(pump_en) > v(edge_high)
stop when v(pump_en) < v(edge_low)
* the hold, the ramps to 1 mV past the jump and 10 mV of local ramps, from up to 10 mV before the jump
tran 50u 66.5m 0 50u
wrdata dc_hold.txt v(vstore) v(pump_en) v(xdut.x)
.endc
.end
