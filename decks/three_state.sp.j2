* jorocheck {{ timing_type }}: {{ cell }} {{ pin }} -> {{ output }}, side state {{ state }}
* One transient per point, each from its own DC operating point.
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
{% if pull_to is not none %}
* disable: the output, released by the driver, leaves its rail through this pull
rpull {{ output }} {{ pull_to }} {{ pull }}
{% endif %}
{% if start is not none %}
* enable: the output starts at the other rail
.ic v({{ output }})={{ start }}
{% endif %}
.control
set num_threads=1
{% for p in points %}
alter @vin[pwl] = [ {{ p.pwl }} ]
alter cload {{ p.load }}
tran {{ p.tstep }} {{ p.tstop }}
{% if pull_to is not none %}
meas tran vstart find v({{ output }}) at={{ p.tdc }}
let vd = vstart + {{ output_fraction }} * ({{ v_pull }} - vstart)
let vlo = vstart + {{ slew_lower }} * ({{ v_pull }} - vstart)
let vhi = vstart + {{ slew_upper }} * ({{ v_pull }} - vstart)
meas tran d trig v({{ pin }}) val={{ p.vin_mid }} {{ p.in_edge }}=1 targ v({{ output }}) val=$&vd {{ p.out_edge }}=1
meas tran s trig v({{ output }}) val=$&vlo {{ p.out_edge }}=1 targ v({{ output }}) val=$&vhi {{ p.out_edge }}=1
{% else %}
meas tran d trig v({{ pin }}) val={{ p.vin_mid }} {{ p.in_edge }}=1 targ v({{ output }}) val={{ p.vout_mid }} {{ p.out_edge }}=1
meas tran s trig v({{ output }}) val={{ p.vs_from }} {{ p.out_edge }}=1 targ v({{ output }}) val={{ p.vs_to }} {{ p.out_edge }}=1
{% endif %}
meas tran vend find v({{ output }}) at={{ p.tend }}
echo "JC {{ p.id }} d=$&d s=$&s vend=$&vend"
destroy all
{% endfor %}
echo "JC_END {{ points|length }}"
.endc
.end
