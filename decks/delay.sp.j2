* jorocheck delay and transition: {{ cell }} {{ pin }} -> {{ output }}, side state {{ state }}
* One transient per point and input edge, each from its own DC operating point.
.lib cornerMOSlv.lib {{ section }}
{{ subckt }}
.temp {{ temp }}
.option {{ options }}
vsupply vdd 0 {{ vdd }}
{% for name, level in sides %}
vside_{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
vin {{ pin }} 0 pwl(0 0 1e-12 0)
xdut {{ ports }} {{ cell }}
cload {{ output }} 0 1e-15
.control
set num_threads=1
{% for p in points %}
alter @vin[pwl] = [ {{ p.pwl }} ]
alter cload {{ p.load }}
tran {{ p.tstep }} {{ p.tstop }}
meas tran d trig v({{ pin }}) val={{ p.vin_mid }} {{ p.in_edge }}=1 targ v({{ output }}) val={{ p.vout_mid }} {{ p.out_edge }}=1
meas tran s trig v({{ output }}) val={{ p.vs_from }} {{ p.out_edge }}=1 targ v({{ output }}) val={{ p.vs_to }} {{ p.out_edge }}=1
meas tran vend find v({{ output }}) at={{ p.tend }}
echo "JC {{ p.id }} d=$&d s=$&s vend=$&vend"
destroy all
{% endfor %}
echo "JC_END {{ points|length }}"
.endc
.end
