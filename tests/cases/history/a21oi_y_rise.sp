sg13g2_a21oi_1 A1 to Y with A2 high and B1 low, Y rising (cell_rise, rise_transition)
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4

{subckt}
* BENCH
vvdd vdd 0 1.2
vvss vss 0 0
va2 a2 0 1.2
vb1 b1 0 0
va1 a1 0 pwl({pwl})
x1 y a1 a2 b1 vdd vss {cell}
cload y 0 {load}

.tran {step} {stop}

.control
set num_threads=1
run

* A1 falls once in either bench, and Y rises once
meas tran tin when v(a1)=0.6 fall=1
meas tran tout when v(y)=0.6 rise=1
meas tran t20 when v(y)=0.24 rise=1
meas tran t80 when v(y)=0.96 rise=1
meas tran ylow min v(y)
let vend = v(y)[length(v(y)) - 1]

echo "JC rise tin=$&tin tout=$&tout t20=$&t20 t80=$&t80 ylow=$&ylow vend=$&vend"
echo "JC_END 1"
.endc
.end
