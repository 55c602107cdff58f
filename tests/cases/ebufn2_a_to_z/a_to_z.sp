sg13g2_ebufn_2 A to Z with TE_B low, one input edge into an external load on Z
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4

{subckt}
* BENCH
vvdd vdd 0 1.2
vvss vss 0 0
vte te 0 0
va a 0 pwl({pwl})
x1 z a te vdd vss sg13g2_ebufn_2
cload z 0 {load}

.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
meas tran tin when v(a)=0.6 {edge}=1
meas tran tmid when v(z)=0.6 {edge}=1
meas tran t20 when v(z)=0.24 {edge}=1
meas tran t80 when v(z)=0.96 {edge}=1
let vend = v(z)[length(v(z)) - 1]
echo "JC atoz tin=$&tin tmid=$&tmid t20=$&t20 t80=$&t80 vend=$&vend"
echo "JC_END 1"
.endc
.end
