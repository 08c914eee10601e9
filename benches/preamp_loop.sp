* preamp_pair loop gain

.param vz_sig=0 iz_sig=0 vz_dum=0 iz_dum=0

xdut in out_sig out_dum ib vdd vss preamp_pair

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
iib ib vss 20u

* wire and pad
cwire in vss 60p
cpad in vss 1p

* Next stage: each output drives its shaper stage-1 network into a summing node held at its DC level
vsum sum vss 0.3
xload_sig out_sig sum vss stage1_network
xload_dum out_dum sum vss stage1_network
cw_sig out_sig vss 30f
cw_dum out_dum vss 30f

.subckt stage1_network out sum vss
xr1 out sum vss rppd w=1e-6 l=77.55e-6 b=0 m=1
xr2 out mid vss rppd w=1e-6 l=36.11e-6 b=0 m=1
xc1 mid sum cap_cmim w=23.73e-6 l=23.73e-6 m=1
.ends

* Copies of each loop's own RF and CF, used by the probes below. Keep them equal to the cell's.
.subckt feedback_sig out in vss
xrf out in vss rppd w=1e-6 l=95e-6 b=0 m=1
xcf out in cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends
* The drawn dummy RF is three strips in series, and each strip end adds its contact resistance.
.subckt feedback_dum out in vss
xrf1 out rf1 vss rppd w=1e-6 l=90.33e-6 b=0 m=1
xrf2 rf1 rf2 vss rppd w=1e-6 l=90.33e-6 b=0 m=1
xrf3 rf2 in vss rppd w=1e-6 l=90.33e-6 b=0 m=1
xcf out in cap_cmim w=15.3e-6 l=15.3e-6 m=1
.ends

* Each loop is broken between the follower output and RF-CF, inside the cell. The series source of
* the probe is emulated by a copy of that loop's RF-CF driven at the broken terminal voltage (x..1)
* and one driven at the real voltage (x..2). Their current difference is drawn from the real nodes,
* so the circuit sees exactly what a series source would give, and its operating point and loading
* are untouched.

* signal loop probe
iz_sig vss out_sig dc 0 ac {iz_sig}
es1o s1o vss out_sig vss 1
vz_sig s1v s1o dc 0 ac {vz_sig}
vm_s1o s1v s1om 0
es1i s1i vss in vss 1
vm_s1i s1i s1im 0
xs1 s1om s1im vss feedback_sig
es2o s2o vss out_sig vss 1
vm_s2o s2o s2om 0
es2i s2i vss in vss 1
vm_s2i s2i s2im 0
xs2 s2om s2im vss feedback_sig
bs_o out_sig vss i = i(vm_s1o) - i(vm_s2o)
bs_i in vss i = i(vm_s1i) - i(vm_s2i)

* dummy loop probe
iz_dum vss out_dum dc 0 ac {iz_dum}
ed1o d1o vss out_dum vss 1
vz_dum d1v d1o dc 0 ac {vz_dum}
vm_d1o d1v d1om 0
ed1i d1i vss xdut.in_dum vss 1
vm_d1i d1i d1im 0
xd1 d1om d1im vss feedback_dum
ed2o d2o vss out_dum vss 1
vm_d2o d2o d2om 0
ed2i d2i vss xdut.in_dum vss 1
vm_d2i d2i d2im 0
xd2 d2om d2im vss feedback_dum
bd_o out_dum vss i = i(vm_d1o) - i(vm_d2o)
bd_i xdut.in_dum vss i = i(vm_d1i) - i(vm_d2i)

.control
set num_threads=1

* inject voltage, then current, on each loop
alterparam vz_sig=1
reset
ac dec 40 1k 10g
alterparam vz_sig=0
alterparam iz_sig=1
reset
ac dec 40 1k 10g
alterparam iz_sig=0
alterparam vz_dum=1
reset
ac dec 40 1k 10g
alterparam vz_dum=0
alterparam iz_dum=1
reset
ac dec 40 1k 10g

* combine the two injections (Middlebrook)
let tv = -ac1.v(out_sig)/(ac1.v(out_sig) + 1)
let ti = (1 - ac2.i(vm_s1o))/ac2.i(vm_s1o)
let t_sig = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(out_dum)/(ac3.v(out_dum) + 1)
let ti = (1 - ac4.i(vm_d1o))/ac4.i(vm_d1o)
let t_dum = (tv*ti - 1)/(tv + ti + 2)

* find crossover and margin
let mag_sig = mag(t_sig)
let mag_dum = mag(t_dum)
let ph_sig = 180/pi*cph(t_sig)
let ph_dum = 180/pi*cph(t_dum)
meas ac ugf_sig when mag_sig=1 fall=1
meas ac ugf_dum when mag_dum=1 fall=1
meas ac phase_sig find ph_sig when mag_sig=1 fall=1
meas ac phase_dum find ph_dum when mag_dum=1 fall=1
meas ac t0_sig find mag_sig at=1k

* Wrap the phase at crossover into (-180, 180] before taking the margin, because cph can start a turn off.
let pm = 180 + phase_sig - 360*floor(phase_sig/360 + 0.5)
let dummy_pm = 180 + phase_dum - 360*floor(phase_dum/360 + 0.5)
let ugf_mhz = ugf_sig/1e6
let dummy_ugf_mhz = ugf_dum/1e6
let sign_sig = 2*(real(t_sig[0]) gt 0) - 1
let sign_dum = 2*(real(t_dum[0]) gt 0) - 1

echo pm_deg = $&pm
echo dummy_pm_deg = $&dummy_pm
echo ugf_mhz = $&ugf_mhz
echo dummy_ugf_mhz = $&dummy_ugf_mhz
echo loop_sign = $&sign_sig
echo dummy_loop_sign = $&sign_dum
echo dc_loop_gain = $&t0_sig
.endc

.end
