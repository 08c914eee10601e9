JONTO discriminator delay against overdrive for the channel model

* Supply and bias
vsup vdd 0 {vdd}
iref vdd iref 20u
xbias iref vdd vdd vdd ib_disc vcm vdd 0 bias

* Differential input around the shaper common mode, a DC sweep plus the steps
vsweep s1 0 dc 0
vstep vd s1 dc 0 pwl(0 -10m 2u -10m 2.001u 2m 3u 2m 3.001u -10m 5u -10m 5.001u 6m 6u 6m 6.001u -10m
+ 8u -10m 8.001u 20m 9u 20m)
einp inp_s vcm vd 0 0.5
einn inn_s vcm vd 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k

* DAC outputs at zero, with the string resistance
ecentre centre 0 vdd 0 0.3349
rdacp centre dacp 30k
rdacn centre dacn 30k
cdacp dacp 0 10f
cdacn dacn 0 10f

* Discriminator with hysteresis 0
xdisc inp inn dacp dacn 0 0 tot cmp ib_disc vdd 0 vdd 0 discriminator
ctot tot 0 1p
ccmp cmp 0 5f

.control
save vd s1 tot vdd
let delay2_ns = 0
let delay6_ns = 0
let delay20_ns = 0

* Find the trip with the DAC at zero
dc vsweep -20m 20m 10u
let level = v(tot) / v(vdd)
meas dc trip when level=0.5 cross=1
alter vsweep dc = $&trip

* Step over the trip by 2, 6 and 20 mV
tran 1n 9u 0 10n
let level = v(tot) / v(vdd)
meas tran edge2 when level=0.5 rise=1
meas tran edge6 when level=0.5 rise=2
meas tran edge20 when level=0.5 rise=3
let delay2_ns[0] = 1e9 * (edge2 - 2.0005u)
let delay6_ns[0] = 1e9 * (edge6 - 5.0005u)
let delay20_ns[0] = 1e9 * (edge20 - 8.0005u)
echo "delay2_ns = $&delay2_ns"
echo "delay6_ns = $&delay6_ns"
echo "delay20_ns = $&delay20_ns"
.endc

.end
