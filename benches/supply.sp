JONTO supply rejection to the discriminator input

.include spice/jonto_channel.spice

* Channel under test
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel

* Supply with AC and ripple, and reference
.param ripple=10m fripple=20meg
vsup vdd 0 dc {vdd} ac 1 sin({vdd} 0 {fripple} 200n)
iref vdd iref 20u

* Wire with its pad, no charge
cwire in 0 60p
cpad in 0 1p

* Logic pins in run, code 32 + 3, hysteresis 0
* The pins ride on vdd as logic outputs would.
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
save v(xchan.shp) v(xchan.shn) v(xchan.dacp) v(xchan.dacn) v(xchan.out_sig) v(xchan.out_dum) v(tot)

* Small-signal gain from vdd
ac dec 20 100k 300meg
let disc = v(xchan.shp) - v(xchan.shn) - v(xchan.dacp) + v(xchan.dacn)
let disc_db = db(disc)
let sig_db = db(v(xchan.out_sig))
let dum_db = db(v(xchan.out_dum))
let pre_db = db(v(xchan.out_sig) - v(xchan.out_dum))
meas ac psr_db max disc_db from=1meg to=100meg
meas ac psr_freq max_at disc_db from=1meg to=100meg
meas ac pre_psr_db max pre_db from=1meg to=100meg
meas ac sig_psr_db max sig_db from=1meg to=100meg
meas ac dum_psr_db max dum_db from=1meg to=100meg
meas ac disc_10meg_db find disc_db at=10meg

* Write the gain curve
set wr_singlescale
set wr_vecnames
wrdata supply.dat disc_db

let fworst_mhz = psr_freq/1e6
echo supply_rejection_db = $&psr_db
echo supply_worst_mhz = $&fworst_mhz
echo preamp_rejection_db = $&pre_psr_db
echo out_sig_db = $&sig_psr_db
echo out_dum_db = $&dum_psr_db
echo disc_10mhz_db = $&disc_10meg_db

* Ripple of 10 mV at the worst frequency, against the threshold of thr = 3 (six steps of VDD/860)
* Variables carry the figures into the transient, whose plot does not see the AC vectors.
set fworst = "$&psr_freq"
let vdd_dc = @vsup[dc]
set vdd_dc = "$&vdd_dc"
alter @vsup[sin] = [ $vdd_dc 10m $fworst 200n 0 ]
tran 0.5n 1.2u
let vin = v(xchan.shp) - v(xchan.shn) - v(xchan.dacp) + v(xchan.dacn)
meas tran rest avg vin from=100n to=200n
let excursion = abs(vin - rest)
meas tran peak max excursion from=400n to=1.2u
meas tran tot_max max v(tot) from=200n to=1.2u
let threshold_mv = 6*$vdd_dc/860*1e3
let ripple_margin = threshold_mv - peak*1e3
let false_pulses = tot_max gt $vdd_dc/2
echo ripple_margin_mv = $&ripple_margin
echo ripple_false_pulses = $&false_pulses
.endc

.end
