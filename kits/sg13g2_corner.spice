* corner header of ihp-sg13g2 for kontrip: {{ process }} devices, {{ passive }} passives, {{ temperature }} C
{% set root = pdk_root + "/ihp-sg13g2/libs.tech/ngspice" %}
.control
pre_osdi {{ root }}/osdi/psp103.osdi
.endc
.lib {{ root }}/models/cornerMOShv.lib mos_{{ process }}
.lib {{ root }}/models/cornerCAP.lib cap_{{ passive }}
.option gmin=1e-15 reltol=1e-4
.temp {{ temperature }}
