JONTO block transfer functions for the channel model

.include spice/jonto_channel.spice

* Channel under test, in run with code 35 and hysteresis 0
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel

* Supply and reference
vsup vdd 0 {vdd}
iref vdd iref 20u

* Wire with its pad, and a unit test current drawn from the input
cwire in 0 60p
cpad in 0 1p
iin in 0 dc 0 ac 1

* Logic pins
rt0 vdd t0 2k
rt1 vdd t1 2k
rt2 0 t2 2k
rt3 0 t3 2k
rt4 0 t4 2k
rt5 vdd t5 2k
rsearch 0 search 2k
vhold holdpin 0 dc {vdd}
rhold holdpin hold 2k
rhy0 0 hyst0 2k
rhy1 0 hyst1 2k

ctot tot 0 1p

.control
* Go straight to gmin stepping, because direct Newton never reached the channel's operating
* point in the runs tried
option noopiter
save v(xchan.out_sig) v(xchan.out_dum) v(xchan.xshaper.o1p) v(xchan.xshaper.o1n) v(xchan.shp) v(xchan.shn) v(vdd)

* Take the stage-1 output level with the summing nodes open, then closed
let hold_level_mv = 0
let run_level_mv = 0
let run_output_mv = 0
op
let hold_level_mv[0] = 1000 * (v(xchan.xshaper.o1p) - v(xchan.xshaper.o1n))
alter vhold dc = 0
op
let run_level_mv[0] = 1000 * (v(xchan.xshaper.o1p) - v(xchan.xshaper.o1n))
let run_output_mv[0] = 1000 * (v(xchan.shp) - v(xchan.shn))

* Sweep each block in place with its real load
ac dec 10 10k 1g
let preamp = v(xchan.out_sig) - v(xchan.out_dum)
let stage1 = v(xchan.xshaper.o1p) - v(xchan.xshaper.o1n)
let shaper = v(xchan.shp) - v(xchan.shn)
let preamp_re = real(preamp)
let preamp_im = imag(preamp)
let stage1_re = real(stage1)
let stage1_im = imag(stage1)
let shaper_re = real(shaper)
let shaper_im = imag(shaper)
set wr_singlescale
set wr_vecnames
wrdata transfer.dat preamp_re preamp_im stage1_re stage1_im shaper_re shaper_im

echo "hold_level_mv = $&hold_level_mv"
echo "run_level_mv = $&run_level_mv"
echo "run_output_mv = $&run_output_mv"
.endc

.end
