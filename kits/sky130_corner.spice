* corner header of sky130A for kontrip: {{ process }} devices, {{ passive }} passives, {{ temperature }} C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{% set root = pdk_root + "/sky130A/libs.tech/combined" %}
{% set rescap = {"nom": "typical", "low": "low", "high": "high"}[passive] %}
.include {{ root }}/continuous/parameters_fet_{{ process }}.spice
.include {{ root }}/continuous/parameters_res_{{ passive }}.spice
.include {{ root }}/continuous/parameters_cap_{{ passive }}.spice
{% for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"] %}
.include {{ root }}/continuous/models_{{ part }}.spice
{% endfor %}
.include {{ root }}/corners/{{ process }}.spice
.include {{ root }}/corners/{{ process }}/specialized_cells.spice
.include {{ root }}/rescap/res_{{ rescap }}__cap_{{ rescap }}.spice
.include {{ root }}/rescap/res_{{ rescap }}__cap_{{ rescap }}__lin.spice
.option gmin=1e-15 reltol=1e-4
.temp {{ temperature }}
