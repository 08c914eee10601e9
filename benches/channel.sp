JONTO whole channel with calibration logic

.include spice/jonto_channel.spice
.include spice/jonto_logic.spice
.model jonto_cal_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jonto_cal_cosim.vvp"]

* Channel under test and its logic
xchan in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd 0 0 vdd 0 jonto_channel
xlogic clk rst_n cmp thr0 thr1 thr2 thr3 hyst_pin0 hyst_pin1 t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 done vdd 0 jonto_logic

* Supply ramp and reference
vsup vdd 0 pwl(0 0 1u {vdd})
iref vdd iref 20u

* Reset held 3 RF (60 pF + CF) = 4.6 us after the supply settles, released between clock edges
vrst rst_bench 0 pwl(0 0 5.810u 0 5.811u {vdd})
rrst rst_bench rst_n 50
crst rst_n 0 0.5p

* Bench clock, 20 MHz, 70 cycles
* The clock starts six cycles before the reset release and stops six cycles after done, because
* its edges cost much of the run and the logic holds its outputs once done is high.
vclk clk_bench 0 pulse(0 {vdd} 5.5u 1n 1n 24n 50n 70)
rclk clk_bench clk 50
cclk clk 0 0.5p

* Threshold 3 and hysteresis 1
vthr thr_bench 0 {vdd}
rthr0 thr_bench thr0 50
rthr1 thr_bench thr1 50
rthr2 0 thr2 50
rthr3 0 thr3 50
rhp0 thr_bench hyst_pin0 50
rhp1 0 hyst_pin1 50

* Wire with its pad, then 5 fC and 100 fC after done
cwire in 0 60p
cpad in 0 1p
iin inj 0 pwl(0 0 9.2u 0 9.201u 2u 9.205u 0 9.8u 0 9.801u 40u 9.805u 0)
vmeas in inj 0

* Loads
ctot tot 0 1p
cdone done 0 1p

* Solver and step tolerance as in the four-channel deck
.option klu xtrtol=7

.control
set wr_singlescale
set wr_vecnames
save v(rst_n) v(done) v(tot) i(vmeas) i(vsup)
tran 1n 10.5u 0 5n
let rst_n = v(rst_n)
let done = v(done)
let tot = v(tot)
let iin = i(vmeas)
let idd = i(vsup)
wrdata channel.dat rst_n done tot iin idd
.endc

.end
