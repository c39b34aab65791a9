* kits/sky130_probe.sp: device facts for kits/sky130.toml at one corner
* kontrip probe sky130 fills in the models, devices, corner and [probe] section of the kit file, once for each corner

.lib {{ models }} {{ process }}
.option gmin=1e-15
.temp {{ temperature }}

* transconductor unit, drain at 1.5 V
vgn gn 0 {{ nmos_vgs[1] }}
vdn dn 0 1.5
xn dn gn 0 0 {{ nmos_model }} w={{ nmos_w }} l={{ nmos_l }} ad={{ nmos.ad }} as={{ nmos.ad }} pd={{ nmos.pd }} ps={{ nmos.pd }}

* stack finger, diode-connected, well on its source
vsp sp 0 {{ pmos_vsg[1] }}
xp dp dp sp sp {{ pmos_model }} w={{ pmos_w }} l={{ pmos_l }} ad={{ pmos.ad }} as={{ pmos.ad }} pd={{ pmos.pd }} ps={{ pmos.pd }}
vdp dp 0 0

.control
{% for vgs, label in nmos_points %}
alter vgn dc={{ vgs }}
op
let {{ label }} = -i(vdn)
print {{ label }}
{% endfor %}
{% for vsg, label in pmos_points %}
alter vsp dc={{ vsg }}
op
let {{ label }} = i(vdp)
print {{ label }}
{% endfor %}
.endc
.end
