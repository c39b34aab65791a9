* iq_fine: a DC pass of kontrip_sensor in 10 uV steps through the rising trip, for benches/iq.py
* Run by benches/iq.py, which writes iq_fine.spice: VSTORE at a DC point of the rising 1 mV pass with that point's
* nodeset, the pass's end and the PUMP_EN level that ends it just past its jump.
* Per-kit values come from bench_params.spice: cload (F).

xdut vstore vref pump_en 0 kontrip_sensor
vr vref 0 1.2
cl pump_en 0 {cload}
.include iq_fine.spice

.control
set filetype=binary
option numdgt=10
stop when v(pump_en) < v(edge)
dc vs $&fine_start $&fine_end 1e-5
delete all
write iq_fine.raw
.endc
.end
