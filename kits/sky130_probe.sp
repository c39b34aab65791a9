* kits/sky130_probe.sp: device facts for kits/sky130.toml at one corner
* kontrip probe sky130 runs it with CORNER and TEMP replaced, once for each corner of the specification

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-15
.temp TEMP

* transconductor unit: W 1 um, L 20 um, drain at 1.5 V
vgn gn 0 1.2
vdn dn 0 1.5
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.58 as=0.58 pd=3.16 ps=3.16

* stack finger: W 10 um, L 0.5 um, diode-connected, well on its source
vsp sp 0 0.6
xp dp dp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5.8 as=5.8 pd=21.16 ps=21.16
vdp dp 0 0

.control
dc vgn 1.18 1.22 0.02
let idn = -i(vdn)
let nmos_id_1v18 = idn[0]
print nmos_id_1v18
let nmos_id_1v20 = idn[1]
print nmos_id_1v20
let nmos_id_1v22 = idn[2]
print nmos_id_1v22
dc vsp 0.55 0.65 0.05
let idp = i(vdp)
let pmos_id_0v55 = idp[0]
print pmos_id_0v55
let pmos_id_0v60 = idp[1]
print pmos_id_0v60
let pmos_id_0v65 = idp[2]
print pmos_id_0v65
.endc
.end
