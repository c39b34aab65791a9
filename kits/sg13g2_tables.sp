* device tables of sg13g2 at {{ corner }}, filled by kontrip tables
{% set psp = {"gm": "gm", "gds": "gds", "gmbs": "gmb", "cgg": "cgg"} %}
{{ header }}
* One gate sweep drives every device, the pmos through an inverting source. Each device has its own drain and
* bulk source, and only the device of the current loop is written.
vg g 0 0
egp gp 0 g 0 -1
{% for d in devices %}
vd_{{ d.name }} d_{{ d.name }} 0 0
vb_{{ d.name }} b_{{ d.name }} 0 0
X{{ d.name }} d_{{ d.name }} {{ "g" if d.kind == "nmos" else "gp" }} 0 b_{{ d.name }} {{ d.model }} w={{ d.w }}u l={{ d.l }}u ad={{ d.ad }}p as={{ d.ad }}p pd={{ d.pd }}u ps={{ d.pd }}u
{% endfor %}

.control
{% for d in devices %}
save i(vd_{{ d.name }}){% for q in quantities %} @n.x{{ d.name }}.n{{ d.model }}[{{ psp[q] }}]{% endfor %}

{% endfor %}
set wr_singlescale
set appendwrite
option numdgt=10
{% for d in devices %}
{% set sign = "-" if d.kind == "pmos" else "" %}
foreach vsb {{ d.vsb | join(" ") }}
  alter vb_{{ d.name }} dc = {{ "" if d.kind == "pmos" else "-" }}$vsb
  foreach vds {{ vds | join(" ") }}
    alter vd_{{ d.name }} dc = {{ sign }}$vds
    dc vg 0 {{ vgs_max }} {{ vgs_step }}
    wrdata {{ d.name }}.txt i(vd_{{ d.name }}){% for q in quantities %} @n.x{{ d.name }}.n{{ d.model }}[{{ psp[q] }}]{% endfor %}

  end
  alter vd_{{ d.name }} dc = 0
end
alter vb_{{ d.name }} dc = 0
{% endfor %}
.endc
.end
