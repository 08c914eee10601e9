JONTO linearity, hit order and walk from 5 to 100 fC

.include spice/jonto_channel.spice

* Channel under test
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel

* Supply and reference
vsup vdd 0 {vdd}
iref vdd iref 20u

* Wire with its pad and six charges 500 ns apart
cwire in 0 60p
cpad in 0 1p
iin inj 0 pwl(0 0
+ 100n 0 101n 2u 105n 0
+ 600n 0 601n 4u 605n 0
+ 1100n 0 1101n 8u 1105n 0
+ 1600n 0 1601n 16u 1605n 0
+ 2100n 0 2101n 28u 2105n 0
+ 2600n 0 2601n 40u 2605n 0)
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
set wr_singlescale
set wr_vecnames
save v(xchan.shp) v(xchan.shn) v(tot) i(vmeas)
* Steps of at most 0.5 ns: against 0.25 ns they moved the walk by 0.08 ns and the linearity by
* 0.013 points at typical, and the run took 124 s there instead of 228 s
tran 0.25n 3.1u 0 0.5n
let vdiff = v(xchan.shp) - v(xchan.shn)
let tot = v(tot)
let iin = i(vmeas)
wrdata linearity.dat vdiff tot iin
.endc

.end
