JONTO trim of one seed with the calibration logic

.include spice/jonto_channel.spice
.include spice/jonto_logic.spice
.model jonto_cal_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jonto_cal_cosim.vvp"]

* Channel under test, first so that a seed draws the same chip as the offset deck
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel
xlogic clk rst_n cmp thr0 thr1 thr2 thr3 hyst_pin0 hyst_pin1 t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 done vdd 0 jonto_logic

* Supply and reference
* The run starts from the operating point with the supply up, where the wire node already sits at
* its level. The logic's outputs are low there and reach their reset levels 1 ns later, so the
* offset sweep waits 0.5 us for the shaper to settle in hold. The channel bench keeps the supply
* ramp and the full reset hold.
vsup vdd 0 {vdd}
iref vdd iref 20u
cwire in 0 60p
cpad in 0 1p

* Reset over the offset sweep, released 11 ns after a clock edge
vrst rst_bench 0 pwl(0 0 2.611u 0 2.612u {vdd})
rrst rst_bench rst_n 50
crst rst_n 0 0.5p

* Bench clock, 20 MHz, 60 cycles
* The clock starts one cycle before the reset release and stops one cycle after done, because
* its edges cost most of the run and the logic adds thr to the trim as done rises.
vclk clk_bench 0 pulse(0 {vdd} 2.6u 1n 1n 24n 50n 60)
rclk clk_bench clk 50
cclk clk 0 0.5p

* Threshold 15 until the ramp is over, then 0 to probe DAC(trim); hysteresis 0
vthr thr_bench 0 pwl(0 {vdd} 7u {vdd} 7.001u 0)
rthr0 thr_bench thr0 50
rthr1 thr_bench thr1 50
rthr2 thr_bench thr2 50
rthr3 thr_bench thr3 50
rhp0 0 hyst_pin0 50
rhp1 0 hyst_pin1 50

* Current into the stage-2 summing nodes
* A triangle during reset finds the pre-trim flip point twice, once from each side, so the
* comparator delay cancels in the mean. Its 25 mV either side at 50 mV/us holds the flips of
* seeds 1 to 30 at every corner (10.9 mV at most). After done a slow ramp crosses the threshold. The
* calibration command fills in the injection gain that the offset deck measured for this seed,
* which only places the ramps.
.param injection = {$INJECTION_KOHM * 1e3}
.param probe = {25m / abs(injection)}
.param ramp_start = {(30 * vdd / 860 - 6m) / injection}
.param ramp_stop = {(30 * vdd / 860 + 6m) / injection}
iinj s2n s2p pwl(0 0 0.5u 0 1u {probe} 2u {-probe} 2.5u 0 5.8u 0 5.801u {ramp_start} 6.8u {ramp_stop} 6.801u 0)

* Flags for the measurement windows
vsweep sweep 0 pwl(0 0 0.5u 0 0.501u 1 2.5u 1 2.501u 0)
vramp ramp 0 pwl(0 0 5.8u 0 5.801u 1 6.8u 1 6.801u 0)

ctot tot 0 1p
cdone done 0 1p

* Solver and step tolerance as in the four-channel deck
.option klu xtrtol=7

.control
set wr_singlescale
set wr_vecnames
save v(xchan.shp) v(xchan.shn) v(xchan.dacp) v(xchan.dacn) v(tot) v(done) v(rst_n) v(sweep) v(ramp)
tran 1n 7.3u 0 5n
let vd = v(xchan.shp) - v(xchan.shn)
let dac = v(xchan.dacp) - v(xchan.dacn)
let tot = v(tot)
let done = v(done)
let rst_n = v(rst_n)
let sweep = v(sweep)
let ramp = v(ramp)
wrdata trim.dat vd dac tot done rst_n sweep ramp
.endc

.end
