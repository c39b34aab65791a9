* iq_hold: kontrip_sensor held at a DC point of the iq passes, for benches/iq.py
* Run by benches/iq.py, which writes iq_hold.spice: VSTORE at the point with the point's nodeset and the PUMP_EN
* levels that end the run just after an edge.
* Per-kit values come from bench_params.spice: cload (F).

xdut vstore vref pump_en 0 kontrip_sensor
vr vref 0 1.2
cl pump_en 0 {cload}
.include iq_hold.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* Gear integration, since the trapezoidal rule stopped with a time step too small where a start off the stable
* branch regenerates, and a held state's current does not depend on it
option method=gear
stop when v(pump_en) > v(edge_high)
stop when v(pump_en) < v(edge_low)
tran 20u 2m 0 20u
wrdata iq_hold.txt v(vstore) v(pump_en) i(vs) i(vr) v(xdut.x)
.endc
.end
