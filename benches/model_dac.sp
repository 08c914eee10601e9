JONTO trim DAC step and search shift for the channel model

* Supply and bias
vsup vdd 0 {vdd}
iref vdd iref 20u
xbias iref vdd vdd vdd ib_disc vcm vdd 0 bias

* Code and search pins through the pad resistance
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vbs bs 0 0
et0 d0 0 b0 0 {vdd}
et1 d1 0 b1 0 {vdd}
et2 d2 0 b2 0 {vdd}
et3 d3 0 b3 0 {vdd}
et4 d4 0 b4 0 {vdd}
et5 d5 0 b5 0 {vdd}
ets ds 0 bs 0 {vdd}
rt0 d0 t0 2k
rt1 d1 t1 2k
rt2 d2 t2 2k
rt3 d3 t3 2k
rt4 d4 t4 2k
rt5 d5 t5 2k
rts ds search 2k

* DAC loaded by the discriminator, chain input at rest
xdac t0 t1 t2 t3 t4 t5 search dacp dacn vdd 0 trim_dac
xdisc vcm vcm dacp dacn 0 0 tot cmp ib_disc vdd 0 vdd 0 discriminator
cdacp dacp 0 10f
cdacn dacn 0 10f
ctot tot 0 1p

.control
* Every operating point starts from scratch, and direct Newton never reached it in the runs
* tried, so go straight to gmin stepping
option noopiter
save dacp dacn

* Solve code 31 with search low, then code 32 with search low and high
let dac = vector(3)
alter vb0 dc = 1
alter vb1 dc = 1
alter vb2 dc = 1
alter vb3 dc = 1
alter vb4 dc = 1
op
let dac[0] = v(dacp) - v(dacn)
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 1
op
let dac[1] = v(dacp) - v(dacn)
alter vbs dc = 1
op
let dac[2] = v(dacp) - v(dacn)

* Figures
let step_mv = 1000 * (dac[1] - dac[0])
let search_shift_mv = 1000 * (dac[2] - dac[1])
print step_mv search_shift_mv
.endc

.end
