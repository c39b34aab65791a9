* dc: trip points, hysteresis and enable level of kontrip_sensor
* Per-kit values come from bench_params.spice: trip_pred (V), tap_ratio (k/N), cload (F).

xdut vstore vref pump_en 0 kontrip_sensor
vs vstore 0 1.5
vr vref 0 1.2
cl pump_en 0 {cload}

* the bench's constants, written out beside the sweeps
vpred pred 0 {trip_pred}
vratio ratio 0 {tap_ratio}

* Set x to the side each sweep comes from. ngspice restarts DC points that
* fail Newton from junction guesses, which loses the PUMP_EN-low branch at
* the rising trip.
.param x_start=3.3
.nodeset v(xdut.x)={x_start}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* RISING
dc vs 1.5 2.85 0.01
wrdata dc_rise_low.txt v(vstore) v(pump_en) v(xdut.tap) v(pred) v(ratio)
dc vs 2.85 3.15 0.0005
wrdata dc_rise_mid.txt v(vstore) v(pump_en) v(xdut.tap) v(pred) v(ratio)
dc vs 3.15 3.3 0.01
wrdata dc_rise_high.txt v(vstore) v(pump_en) v(xdut.tap) v(pred) v(ratio)

* FALLING
alterparam x_start=0
reset
dc vs 3.3 3.15 -0.01
wrdata dc_fall_high.txt v(vstore) v(pump_en) v(xdut.tap) v(pred) v(ratio)
dc vs 3.15 2.85 -0.0005
wrdata dc_fall_mid.txt v(vstore) v(pump_en) v(xdut.tap) v(pred) v(ratio)
* Below the falling trip only the PUMP_EN-high branch is left. Point the nodeset there again, since points that
* fall back to gmin or source stepping start from it.
alterparam x_start=3.3
reset
dc vs 2.85 1.5 -0.01
wrdata dc_fall_low.txt v(vstore) v(pump_en) v(xdut.tap) v(pred) v(ratio)
.endc
.end
