JONTO small and large pulse for the channel model

.include spice/jonto_channel.spice

* Channel under test
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel

* Supply and reference
vsup vdd 0 {vdd}
iref vdd iref 20u

* Wire with its pad and charge
cwire in 0 60p
cpad in 0 1p
.param small=20f large=100f
iin inj 0 pwl(0 0 100n 0 101n {2*small/5n} 105n 0 600n 0 601n {2*large/5n} 605n 0)
vmeas in inj 0

* Logic pins in run, code 35, hysteresis 0
rt0 vdd t0 2k
rt1 vdd t1 2k
rt2 0 t2 2k
rt3 0 t3 2k
rt4 0 t4 2k
rt5 vdd t5 2k
rsearch 0 search 2k
rhold 0 hold 2k
rhy0 0 hyst0 2k
rhy1 0 hyst1 2k

* Loads
ctot tot 0 1p

.control
* Go straight to gmin stepping, because direct Newton never reached the channel's operating
* point in the runs tried
option noopiter
save v(xchan.shp) v(xchan.shn)
* Steps of at most 0.5 ns: against 0.2 ns the sensitivity moved by 0.04 % and the peaking time
* by 0.16 ns at typical, and the run took 59 s there instead of 129 s
tran 0.2n 850n 0 0.5n
let vd = v(xchan.shp) - v(xchan.shn)
meas tran base find vd at=99n
meas tran top max vd from=100n to=300n
meas tran tpeak max_at vd from=100n to=300n
meas tran base_large find vd at=599n
meas tran top_large max vd from=600n to=800n
let sensitivity = (top - base) * 1e3 / 20
let peaking = (tpeak - 100n) * 1e9
let small_peak = (top - base) * 1e3
let large_peak = (top_large - base_large) * 1e3
echo "sensitivity_mv_fc = $&sensitivity"
echo "peaking_ns = $&peaking"
echo "small_peak_mv = $&small_peak"
echo "large_peak_mv = $&large_peak"
.endc

.end
