* confirm: slow and fast ramps of kontrip_sensor, set against the dc bench's trips
* Run by benches/confirm.py after the dc passes. It writes confirm_slow.spice, the 1 V/s ramp from 0 V to 3.3 V and
* down to 2.7 V, with a breakpoint every 0.5 mV within 20 mV of each dc trip.
* Per-kit values come from bench_params.spice: tap_ratio (k/N), cload (F).

xdut vstore vref pump_en 0 kontrip_sensor
vr vref 0 1.2
cl pump_en 0 {cload}

* VSTORE is the slow ramp plus the fast one, each held at 0 V outside its own transient
.include confirm_slow.spice
vfast vstore vslow pwl(0 0 1 0)

vratio ratio 0 {tap_ratio}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* SLOW RAMP, 10 ms steps away from the breakpoints
tran 10m 3.9 0 10m
wrdata confirm_slow.txt v(vstore) v(pump_en) v(xdut.tap) v(ratio)

* FAST RAMP, 1 V/ms from 0 V to 3.3 V
alter @vslow[pwl] = [ 0 0 1 0 ]
alter @vfast[pwl] = [ 0 0 3.3m 3.3 ]
tran 2u 3.3m 0 2u
wrdata confirm_fast.txt v(vstore) v(pump_en) v(xdut.tap) v(ratio)
.endc
.end
