JONTO pre-trim offset at mid-code

.include spice/jonto_channel.spice

* Channel under test, first so that a seed draws the same chip as the trim deck
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel

* Supply and reference
vsup vdd 0 {vdd}
iref vdd iref 20u
cwire in 0 60p
cpad in 0 1p

* Logic pins as in reset, code 32 with search high so the DAC reads zero
rt0 0 t0 2k
rt1 0 t1 2k
rt2 0 t2 2k
rt3 0 t3 2k
rt4 0 t4 2k
rt5 vdd t5 2k
rsearch vdd search 2k
rhold vdd hold 2k
rhy0 0 hyst0 2k
rhy1 0 hyst1 2k

* Differential current into the stage-2 summing nodes
iinj s2n s2p dc 0

ctot tot 0 1p

.control
* Direct Newton never reached this channel's operating point in the runs tried, and gmin
* stepping does; skipping the direct try gave the same figures 10 % sooner.
option noopiter
save v(xchan.shp) v(xchan.shn) v(cmp) v(vdd)

* One sweep up through the threshold in 4 nA steps. The range, about 30 mV either side, holds
* the flips of seeds 1 to 30 at every corner (8.3 mV at most); a flip outside it leaves vd_flip
* unmeasured and the deck fails. A second, finer sweep would cost a second operating point, the
* larger part of this deck's time.
let half = 300n
dc iinj -$&half $&half 4n
let vd = v(xchan.shp) - v(xchan.shn)
let level = v(cmp) / v(vdd)
meas dc vd_rest find vd at=0
meas dc vd_flip find vd when level=0.5 cross=1
let pretrim_signed = (vd_rest - vd_flip) * 1e3
let pretrim = abs(pretrim_signed)
let injection = (vd[length(vd) - 1] - vd[0]) / (2 * half * 1e3)
echo "pretrim_signed_mv = $&pretrim_signed"
echo "injection_kohm = $&injection"
echo "pretrim_mv = $&pretrim"
.endc

.end
