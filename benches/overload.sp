JONTO overload recovery at 0.5, 1 and 2 pC

.include spice/jonto_channel.spice

* Channel under test
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel

* Supply and reference
vsup vdd 0 {vdd}
iref vdd iref 20u

* Wire with its pad; each large charge is followed 1 us later by 5 fC
cwire in 0 60p
cpad in 0 1p
iin inj 0 pwl(0 0
+ 200n 0 201n 200u 205n 0
+ 1200n 0 1201n 2u 1205n 0
+ 1700n 0 1701n 400u 1705n 0
+ 2700n 0 2701n 2u 2705n 0
+ 3200n 0 3201n 800u 3205n 0
+ 4200n 0 4201n 2u 4205n 0)
vmeas in inj 0

* Logic pins in run, code 32 + 3, hysteresis 0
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
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tot) i(vmeas) v(xchan.out_sig) v(xchan.out_dum) v(xchan.shp) v(xchan.shn)
* Steps of at most 2 ns: against 0.5 ns the counts did not change and the excursions moved by
* 0.05 % at typical, and the run took 82 s there instead of 247 s
tran 0.5n 4.7u 0 2n
let tot = v(tot)
let iin = i(vmeas)
let out_sig = v(xchan.out_sig)
let out_dum = v(xchan.out_dum)
let vd = v(xchan.shp) - v(xchan.shn)
wrdata overload.dat tot iin out_sig out_dum vd
.endc

.end
