JONTO shaper stage-1 levels in run and in hold

.include spice/jonto_channel.spice

* Two channels at rest, one in run and one in hold
xrun inr irefr totr cmpr 0 0 0 0 0 vdd 0 0 0 0 s2pr s2nr vdd 0 0 vdd 0 jonto_channel
xhold inh irefh toth cmph 0 0 0 0 0 vdd vdd vdd 0 0 s2ph s2nh vdd 0 0 vdd 0 jonto_channel

* Supply and references; the wire and output loads are open at DC and left out
vsup vdd 0 {vdd}
irefr vdd irefr 20u
irefh vdd irefh 20u

.control
save v(vdd) v(xrun.xshaper.suma) v(xhold.xshaper.suma) v(xrun.xshaper.xa1.tail) v(xhold.xshaper.xa1.tail)
save v(xrun.xshaper.xa1.x2) v(xhold.xshaper.xa1.x2) v(xrun.shp) v(xrun.shn) v(xhold.shp) v(xhold.shn)
* DC levels: an 8 us transient from this point moved no level in the sixth digit at fast_cold,
* where it took 561 s in CI against 13 s for the operating point alone
op

* Summing node and input-pair headroom of stage 1
let sum_run = v(xrun.xshaper.suma)
let sum_hold = v(xhold.xshaper.suma)
let tail_run = v(vdd) - v(xrun.xshaper.xa1.tail)
let tail_hold = v(vdd) - v(xhold.xshaper.xa1.tail)
let pair_run = v(xrun.xshaper.xa1.tail) - v(xrun.xshaper.xa1.x2)
let pair_hold = v(xhold.xshaper.xa1.tail) - v(xhold.xshaper.xa1.x2)
let out_run = 0.5 * (v(xrun.shp) + v(xrun.shn))
let out_hold = 0.5 * (v(xhold.shp) + v(xhold.shn))
echo "sum_run_v = $&sum_run"
echo "sum_hold_v = $&sum_hold"
echo "tail_vsd_run_v = $&tail_run"
echo "tail_vsd_hold_v = $&tail_hold"
echo "pair_vsd_run_v = $&pair_run"
echo "pair_vsd_hold_v = $&pair_hold"
echo "out_cm_run_v = $&out_run"
echo "out_cm_hold_v = $&out_hold"
.endc

.end
