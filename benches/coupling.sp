JONTO dummy preamplifier coupling at 100 fC

.include spice/jonto_channel.spice

* Channel under test
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel

* Supply and reference
vsup vdd 0 {vdd}
iref vdd iref 20u

* Wire with its pad and 100 fC
cwire in 0 60p
cpad in 0 1p
iin inj 0 pwl(0 0 100n 0 101n 40u 105n 0)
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
save v(xchan.out_sig) v(xchan.out_dum)
tran 0.5n 1.1u

* Excursion of each output from its level before the charge
meas tran sig_rest avg v(xchan.out_sig) from=50n to=99n
meas tran dum_rest avg v(xchan.out_dum) from=50n to=99n
let sig_dev = abs(v(xchan.out_sig) - sig_rest)
let dum_dev = abs(v(xchan.out_dum) - dum_rest)
meas tran sig_excursion max sig_dev from=100n to=1.1u
meas tran dum_excursion max dum_dev from=100n to=1.1u
let coupling = 100*dum_excursion/sig_excursion
let sig_mv = sig_excursion*1e3
let dum_mv = dum_excursion*1e3
echo dummy_coupling_pct = $&coupling
echo signal_excursion_mv = $&sig_mv
echo dummy_excursion_mv = $&dum_mv
.endc

.end
