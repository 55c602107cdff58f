* jorocheck edge history: {{ cell }} {{ pin }} -> {{ output }}, side state {{ state }}
* Two transients per point and input edge: the edge from the DC operating point, then the same edge
* after the opposite one.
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
* {{ p.id }}: from DC
alter @vin[pwl] = [ {{ p.dc_pwl }} ]
alter cload {{ p.load }}
tran {{ p.tstep }} {{ p.dc_tstop }}
meas tran d trig v({{ pin }}) val={{ p.vin_mid }} {{ p.in_edge }}=1 targ v({{ output }}) val={{ p.vout_mid }} {{ p.out_edge }}=1
meas tran s trig v({{ output }}) val={{ p.vs_from }} {{ p.out_edge }}=1 targ v({{ output }}) val={{ p.vs_to }} {{ p.out_edge }}=1
meas tran vend find v({{ output }}) at={{ p.dc_tend }}
echo "JC {{ p.id }}.dc d=$&d s=$&s vend=$&vend"
destroy all
* {{ p.id }}: after the opposite edge, which ends {{ p.spacing }} s before the measured one starts
alter @vin[pwl] = [ {{ p.pwl }} ]
tran {{ p.tstep }} {{ p.tstop }}
meas tran vbefore find v({{ output }}) at={{ p.second }}
meas tran d trig v({{ pin }}) val={{ p.vin_mid }} {{ p.in_edge }}=1 td={{ p.second }} targ v({{ output }}) val={{ p.vout_mid }} {{ p.out_edge }}=1 td={{ p.second }}
meas tran s trig v({{ output }}) val={{ p.vs_from }} {{ p.out_edge }}=1 td={{ p.second }} targ v({{ output }}) val={{ p.vs_to }} {{ p.out_edge }}=1 td={{ p.second }}
meas tran vend find v({{ output }}) at={{ p.tend }}
echo "JC {{ p.id }}.after vbefore=$&vbefore d=$&d s=$&s vend=$&vend"
destroy all
{% endfor %}
echo "JC_END {{ 2 * points|length }}"
.endc
.end
