JONTO pulse response at 20 fC

.include spice/jonto_channel.spice

* Channel under test
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel

* Supply and reference
vsup vdd 0 {vdd}
iref vdd iref 20u

* Wire with its pad and charge
cwire in 0 60p
cpad in 0 1p
.param charge=20f
iin inj 0 pwl(0 0 100n 0 101n {2*charge/5n} 105n 0)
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
save v(xchan.shp) v(xchan.shn)
tran 0.2n 350n
let vd = v(xchan.shp) - v(xchan.shn)
meas tran base find vd at=99n
meas tran top max vd from=100n to=300n
meas tran tpeak max_at vd from=100n to=300n
let sensitivity = (top - base) * 1e3 / 20
let peaking = (tpeak - 100n) * 1e9
let baseline = base * 1e3
echo "sensitivity_mv_fc = $&sensitivity"
echo "peaking_ns = $&peaking"
echo "baseline_mv = $&baseline"
.endc

.end
