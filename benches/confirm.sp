* confirm: slow and fast ramps of kontrip_sensor beside its dc sweep
* Per-kit values come from bench_params.spice: trip_pred (V), tap_ratio (k/N), cload (F).

xdut vstore vref pump_en 0 kontrip_sensor
vr vref 0 1.2
cl pump_en 0 {cload}

* VSTORE is the dc source plus two ramps, held at 0 V until their transient. A dc point that falls back to
* ngspice's transient operating point steps time-dependent sources, so a ramp left in place corrupts it.
vs vdc 0 0
vslow vslow vdc pwl(0 0 1 0)
vfast vstore vslow pwl(0 0 1 0)

vpred pred 0 {trip_pred}
vratio ratio 0 {tap_ratio}

* Set x to the side each dc sweep comes from, as in the dc bench
.param x_start=3.3
.nodeset v(xdut.x)={x_start}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* The ramps run before the dc sweeps. After the sweeps, the same slow ramp tripped 7 mV later at sf_m40,
* while a deck without them and this order agree to 0.1 mV.
* SLOW RAMP, 1 V/s from 0 V to 3.3 V and down to 2.7 V
* A 0.2 ms step limit resolves VSTORE to 0.2 mV along the ramp
alter @vslow[pwl] = [ 0 0 3.3 3.3 3.9 2.7 ]
tran 0.2m 3.9 0 0.2m
wrdata confirm_slow.txt v(vstore) v(pump_en) v(xdut.tap) v(ratio)

* FAST RAMP, 1 V/ms from 0 V to 3.3 V
alter @vslow[pwl] = [ 0 0 1 0 ]
alter @vfast[pwl] = [ 0 0 3.3m 3.3 ]
tran 2u 3.3m 0 2u
wrdata confirm_fast.txt v(vstore) v(pump_en) v(xdut.tap) v(ratio)
alter @vfast[pwl] = [ 0 0 1 0 ]

* DC RISING
dc vs 1.5 2.85 0.01
wrdata dc_rise_low.txt v(vstore) v(pump_en) v(xdut.tap) v(pred) v(ratio)
dc vs 2.85 3.15 0.0005
wrdata dc_rise_mid.txt v(vstore) v(pump_en) v(xdut.tap) v(pred) v(ratio)
dc vs 3.15 3.3 0.01
wrdata dc_rise_high.txt v(vstore) v(pump_en) v(xdut.tap) v(pred) v(ratio)

* DC FALLING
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
