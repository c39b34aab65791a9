* chatter: PUMP_EN edges of kontrip_sensor on a ramp up through the rising trip and down through the falling one
* Per-kit values come from bench_params.spice: trip_pred and fall_pred (V), noise_density (V/sqrt(Hz)), cload (F).
* The row's conditions: ramp_vps (V/s), ripple_vpp (V), ripple_hz, noise_bw_hz, ref_noise (V/sqrt(Hz)).

xdut vstore vref pump_en 0 kontrip_sensor
cl pump_en 0 {cload}

* the row's conditions, each named once
.param rate={ramp_vps} ripple_pp={ripple_vpp} ripple_f={ripple_hz} band={noise_bw_hz} ref_density={ref_noise}

* RAMP
* From 100 mV under the lower predicted trip, where PUMP_EN can only start high, up to 100 mV over the higher and
* down to 100 mV under the falling one. vlevel repeats the ramp alone for the edge times.
.param v_start={min(trip_pred, fall_pred) - 0.1} v_top={max(trip_pred, fall_pred) + 0.1} v_end={fall_pred - 0.1}
.param t_top={(v_top - v_start) / rate} t_end={t_top + (v_top - v_end) / rate}
vramp vstore ripple pwl(0 {v_start} {t_top} {v_top} {t_end} {v_end})
vlevel level 0 pwl(0 {v_start} {t_top} {v_top} {t_end} {v_end})

* RIPPLE AND NOISE
* Each trrandom source holds a Gaussian draw for 1 / (2 noise_bw_hz). With a sigma of the density times
* sqrt(noise_bw_hz), that is the white density below the band, with a noise bandwidth of noise_bw_hz.
.param t_hold={0.5 / band}
vripple ripple noise sin(0 {ripple_pp / 2} {ripple_f})
vnoise noise 0 dc 0 trrandom(2 {t_hold} 0 {noise_density * sqrt(band)} 0)
vr vref ref_noise 1.2
vrefnoise ref_noise 0 dc 0 trrandom(2 {t_hold} 0 {ref_density * sqrt(band)} 0)

* the bench's constants, written out beside the trace
vpred pred 0 {trip_pred}
vfall fall 0 {fall_pred}

* Steps of 200 ns give ten points a ripple period. Against 20 ns steps, KLU and reltol 1e-3 leave v_trip within
* 0.03 mV and the ripple on gate_div within 2 % at SG13G2 tt 27 C, and cut the run to a third.
.tran 200n {t_end}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option klu reltol=1e-3
run
wrdata chatter.txt v(vstore) v(pump_en) v(level) v(xdut.gate_div) v(noise) v(ref_noise) v(pred) v(fall)
.endc
.end
