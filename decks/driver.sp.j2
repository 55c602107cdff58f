* jorocheck driver shape: {{ cell }} {{ pin }} -> {{ output }}, a ramp in, the output into each load
* One transient per point, each from its own DC operating point.
.lib cornerMOSlv.lib {{ section }}
{{ subckt }}
.temp {{ temp }}
.option {{ options }}
vsupply vdd 0 {{ vdd }}
vin {{ pin }} 0 pwl(0 0 1e-12 0)
xdut {{ ports }} {{ cell }}
cload {{ output }} 0 1e-15
.control
set num_threads=1
{% for p in points %}
alter @vin[pwl] = [ 0 {{ p.v0 }} {{ p.t0 }} {{ p.v0 }} {{ p.t1 }} {{ p.v1 }} ]
alter cload {{ p.load }}
tran {{ p.tstep }} {{ p.tstop }}
{% for level in levels %}
meas tran c{{ loop.index0 }} when v({{ output }})={{ level.volts[p.edge] }} {{ p.edge }}=1
{% endfor %}
meas tran vend find v({{ output }}) at={{ p.tend }}
echo "JC {{ p.id }} {% for level in levels %}c{{ loop.index0 }}=$&c{{ loop.index0 }} {% endfor %}vend=$&vend"
destroy all
{% endfor %}
echo "JC_END {{ points|length }}"
.endc
.end
