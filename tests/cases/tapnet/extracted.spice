* kontrip_sensor, a few lines of an extract by Magic for the tap network tests
.subckt kontrip_sensor VSTORE VREF PUMP_EN VSS
X3 tap VSS sky130_fd_pr__cap_mim_m3_1 l=28.53 w=28.53
X6 net_28_58_47_505 gate_div x VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.06598 pd=0.745 as=0.13195 ps=1.49 w=0.455 l=20
X16 n1 n1 tap tap sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
Cw63 VSS gate_div 3.2786e-13
Cw120 VSS tap 2.4078e-13
Cw133 VSTORE tap 2.2428e-13
Cw195 gate_div tap 4.6e-15
Cw201 n3 tap 1.5e-15
Cw251 tap n3 2.5e-15
Cw7 PUMP_EN pb 1.72894e-15
.ends kontrip_sensor
