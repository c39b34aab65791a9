* noise: input-referred noise of kontrip_sensor at its balance, 10 Hz to 100 kHz
* Per-kit values come from bench_params.spice: trip_pred and fall_pred (V), cload (F) and the subcircuit
* kontrip_lpf_replica, one copy of the cell's low-pass resistor.

xdut vstore vref pump_en 0 kontrip_sensor
vs vstore 0 {trip_pred} ac 1
vr vref 0 1.2
cl pump_en 0 {cload}
ehalf half 0 vstore 0 0.5
vfall fall 0 {fall_pred}
btemp kelvin 0 v=temper+273.15

* BALANCE
* A 1 TH choke holds x at DC and leaves it free from 10 Hz up (63 TOhm there). VSTORE sits at the predicted trip,
* and the VREF at which the choke carries no current is the balance. Balancing on VREF finds it even where the
* block trips far from the prediction, and near the prediction VREF moves by a fraction of the trip error.
vhold hold 0 {trip_pred/2}
lhold hold xdut.x 1e12
* A point that falls back to ngspice's transient op leaves the choke's current unsettled and x off its hold, so
* every operating point starts from x at its hold and the output on its balance's side.
.param x_set={trip_pred/2} pump_set={trip_pred} enb_set=0
.nodeset v(xdut.x)={x_set} v(pump_en)={pump_set} v(xdut.en_b)={enb_set}

* LOW-PASS RESISTOR
* sky130's thermal noise model reads a fully-on nfet_g5v0d10v5 at about 0.8 of 4kTR. A lone copy at the tap's bias
* measures the shortfall of any kit, and a noise-only current across the cell's resistor supplies it. rcomp is
* shorted by vcomp, and fcomp copies its noise current without loading either net.
xrep rep_a rep_b vstore 0 kontrip_lpf_replica
vrep rep_a 0 dc 1.2 ac 1
crep rep_b 0 1p
irep 0 rep_b dc 0 ac 1
vcomp comp 0 0
rcomp comp 0 1e30
fcomp xdut.tap xdut.gate_div vcomp 1

.control
option numdgt=10
set boltzmann = 1.380649e-23

* Each analysis opens a plot of its own, so values carried past one are kept in shell variables.

* INVERTER THRESHOLD
* x where the first inverter's output falls through half of VSTORE; the balances hold x on either side of it.
* Every measure takes the last crossing of its sense, past a first point that still falls back.
op
set kelvin = $&kelvin
set vfall = $&fall
let top = vstore - 0.2
set top = $&top
dc vhold 0.2 $top 0.02
meas dc x_th find v(hold) when v(xdut.en_b)=v(half) fall=LAST
let x_rise = x_th + 0.3
let x_fall = x_th - 0.15
set x_th = $&x_th
set x_rise = $&x_rise
set x_fall = $&x_fall

* RISING BALANCE
* The choke's current is smooth in VREF, so 10 mV steps and the measure's interpolation put the balance within
* 0.1 mV of a 1 mV sweep.
alterparam x_set=$x_rise
reset
alter vhold dc = $x_rise
dc vr 0.6 1.8 0.01
meas dc vref_rise when i(vhold)=0 cross=LAST
set vref_rise = $&vref_rise
alter vr dc = $vref_rise
op
let high_side = pump_en / vstore
set rise_high = $&high_side
set rise_tap = $&xdut.tap

* REPLICA AT THE TAP'S BIAS
alter vrep dc = $rise_tap
* with vrep and irep both at 1, rep_b reads 1 + R at a frequency where crep is open
ac lin 1 100 100
let r = real(rep_b) - 1
set r_lpf = $&r
noise v(rep_b) vrep lin 1 100 100
let lpf = onoise_spectrum^2 / (4 * $boltzmann * $kelvin * $r_lpf)
let comp = $r_lpf / (1 - lpf)
if lpf >= 1
  let comp = 1e30
end
set lpf_ratio = $&lpf
set r_comp = $&comp

* RISING: THE KIT'S READING, THEN MENDED
noise v(xdut.x) vs dec 20 10 100k
set vn_kit = $&inoise_total
alter rcomp = $r_comp
noise v(xdut.x) vs dec 20 10 100k
set vn_rise = $&inoise_total
setplot previous
let spot = inoise_spectrum[0]
set en_10 = $&spot
let spot = inoise_spectrum[20]
set en_100 = $&spot
let spot = inoise_spectrum[40]
set en_1k = $&spot
let spot = inoise_spectrum[60]
set en_10k = $&spot
let spot = inoise_spectrum[80]
set en_100k = $&spot

* FALLING BALANCE
alterparam x_set=$x_fall
alterparam pump_set=0
alterparam enb_set=$vfall
reset
alter vhold dc = $x_fall
alter vs dc = $vfall
dc vr 0.6 1.8 0.01
meas dc vref_fall when i(vhold)=0 cross=LAST
set vref_fall = $&vref_fall
alter vr dc = $vref_fall
op
let low_side = pump_en / vstore
set fall_low = $&low_side
noise v(xdut.x) vs dec 20 10 100k
set vn_fall = $&inoise_total

* FIGURES
* A balance on the wrong side of the inverter prints 1 V, which fails the row.
let wrong = 1
if $rise_high < 0.9
  set vn_rise = $&wrong
end
if $fall_low > 0.1
  set vn_fall = $&wrong
end
echo "vn_in = $vn_rise"
echo "vn_in = $vn_fall"
echo "vn_rise = $vn_rise"
echo "vn_fall = $vn_fall"
echo "vn_kit = $vn_kit"
echo "lpf_ratio = $lpf_ratio"
echo "r_lpf = $r_lpf"
echo "vref_rise = $vref_rise"
echo "vref_fall = $vref_fall"
echo "x_th = $x_th"
echo "en_10 = $en_10"
echo "en_100 = $en_100"
echo "en_1k = $en_1k"
echo "en_10k = $en_10k"
echo "en_100k = $en_100k"
.endc
.end
