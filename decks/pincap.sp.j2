* jorocheck pin capacitance: {{ cell }} {{ pin }}, charge from the pin's source over one edge
.lib cornerMOSlv.lib {{ section }}
{{ subckt }}
.temp {{ temp }}
.option {{ options }}
vsupply vdd 0 {{ vdd }}
{% for name in side_names %}
vside_{{ name }} {{ name }} 0 0
{% endfor %}
vin {{ pin }} 0 pwl(0 0 1e-12 0)
xdut {{ ports }} {{ cell }}
{% for out in outputs %}
cload_{{ out }} {{ out }} 0 {{ load }}
{% endfor %}
.control
set num_threads=1
{% for p in points %}
{% for name, level in p.sides %}
alter @vside_{{ name }}[dc] = {{ level }}
{% endfor %}
alter @vin[pwl] = [ {{ p.pwl }} ]
tran {{ p.tstep }} {{ p.tstop }}
meas tran q integ i(vin) from=0 to={{ p.tend }}
meas tran vin_end find v({{ pin }}) at={{ p.tend }}
echo "JC {{ p.id }} q=$&q vin_end=$&vin_end"
destroy all
{% endfor %}
echo "JC_END {{ points|length }}"
.endc
.end
