* PUMP_EN edge into 2 pF at tt 27 C: schematic, VSTORE ramped through the rising trip at 1 V/ms
* run from the repository root with ngbehavior=hsa and the kit's combined folder in sourcepath:
*   setcs sourcepath = ( $sourcepath $PDK_ROOT/sky130A/libs.tech/combined ) in .spiceinit
* write build/runs/limited_driver.spice first with doc/runs/limited_driver.py, the driver limited from the I_ref mirror
* as the plan first drew it

.lib sky130.lib.spice tt
.include cells/sky130/kontrip_sensor.spice
.include build/runs/limited_driver.spice
.option gmin=1e-15 reltol=1e-4
.temp 27

xplain vstore vref pump_plain 0 kontrip_sensor
xlimited vstore vref pump_limited 0 kontrip_sensor_limited
vs vstore 0 pwl(0 2.95 100u 3.05)
vr vref 0 1.2
cplain pump_plain 0 2p
climited pump_limited 0 2p

.control
tran 50n 100u
meas tran plain_fall trig v(pump_plain) val=2.4 fall=1 targ v(pump_plain) val=0.6 fall=1
meas tran limited_fall trig v(pump_limited) val=2.4 fall=1 targ v(pump_limited) val=0.6 fall=1
.endc
.end
