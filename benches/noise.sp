JONTO equivalent noise charge

.include spice/jonto_channel.spice

* Channel under test
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel

* Supply and reference
vsup vdd 0 {vdd}
iref vdd iref 20u

* Wire with its pad and a 20 fC charge
cwire in 0 60p
cpad in 0 1p
iin inj 0 dc 0 ac 1 pwl(0 0 100n 0 101n 8u 105n 0)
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

ctot tot 0 1p

.control
* Integrate the differential output noise
noise v(xchan.shp, xchan.shn) iin dec 20 10k 3G
setplot noise2
let output_rms = onoise_total
setplot noise1

* Gain of one 20 fC pulse
save v(xchan.shp) v(xchan.shn)
tran 0.2n 300n
let vd = v(xchan.shp) - v(xchan.shn)
meas tran base find vd at=99n
meas tran top max vd from=100n to=300n
let volts_per_fc = (top - base) / 20
let enc = noise2.output_rms / volts_per_fc
let output_uv = noise2.output_rms * 1e6
echo "output_noise_uv = $&output_uv"
echo "enc_fc = $&enc"
.endc

.end
