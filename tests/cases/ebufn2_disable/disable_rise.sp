sg13g2_ebufn_2 TE_B to Z disable, Z released from low into a pull-up (cell_rise, rise_transition)
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4

{subckt}
* BENCH
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 0
vte te 0 pwl({pwl})
x1 z a te vdd vss {cell}
rpull z vdd 10k
cload z 0 {load}

.tran {step} {stop} 0 {step}

.control
set num_threads=1
run

* THRESHOLDS
let vpull = 1.2
let vstart = v(z)[0]
let vend = v(z)[length(v(z)) - 1]
let v50 = vstart + 0.5 * (vpull - vstart)
let v20 = vstart + 0.2 * (vpull - vstart)
let v80 = vstart + 0.8 * (vpull - vstart)

* CROSSINGS
meas tran tte when v(te)=0.6 rise=1
meas tran t50 when v(z)=$&v50 rise=1
meas tran t20 when v(z)=$&v20 rise=1
meas tran t80 when v(z)=$&v80 rise=1

echo "JC disable tte=$&tte t50=$&t50 t20=$&t20 t80=$&t80 vstart=$&vstart vend=$&vend"
echo "JC_END 1"
.endc
.end
