* jorocheck leakage: {{ cell }}, DC operating point per input state, power from every source
.lib cornerMOSlv.lib {{ section }}
{{ subckt }}
.temp {{ temp }}
.option {{ options }}
vsupply vdd 0 {{ vdd }}
{% for name in inputs %}
vin_{{ name }} {{ name }} 0 0
{% endfor %}
xdut {{ ports }} {{ cell }}
.control
set num_threads=1
{% for s in states %}
{% for name, level in s.levels %}
alter @vin_{{ name }}[dc] = {{ level }}
{% endfor %}
op
let p = -{{ vdd }}*i(vsupply){% for name, level in s.levels %} - {{ level }}*i(vin_{{ name }}){% endfor %}

echo "JC {{ s.id }} p=$&p"
destroy all
{% endfor %}
echo "JC_END {{ states|length }}"
.endc
.end
