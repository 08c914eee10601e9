JONTO four-channel macro with calibration logic

.include spice/jonto_quad.spice
.model jonto_quad_cal_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jonto_quad_cal_cosim.vvp"]

* Macro under test
xquad in0 in1 in2 in3 iref clk rst_n thr0 thr1 thr2 thr3 hyst_pin0 hyst_pin1
+ tot0 tot1 tot2 tot3 out_p0 out_n0 out_p1 out_n1 out_p2 out_n2 out_p3 out_n3 done
+ vdda vss vss_pre0 vss_pre1 vss_pre2 vss_pre3 vddd vssd vddo vsso jonto_quad

* Supplies
* The run starts from the operating point with the supplies up, where the wires already sit at
* their level; the channel bench keeps the supply ramp and the full reset hold. The logic's outputs
* are low there and reach their reset levels 1 ns later, so the release waits 0.5 us for the
* shapers to settle in hold.
vsup_a sup_a 0 {vdd}
vsup_d sup_d 0 {vdd}
vsup_o sup_o 0 {vdd}

* Pin impedance, 0.2 Ohm and 1 nH on every supply and ground pin
rp_vdda sup_a pa_vdda 0.2
lp_vdda pa_vdda vdda 1n
rp_vddd sup_d pa_vddd 0.2
lp_vddd pa_vddd vddd 1n
rp_vddo sup_o pa_vddo 0.2
lp_vddo pa_vddo vddo 1n
rp_vss vss pa_vss 0.2
lp_vss pa_vss 0 1n
rp_vssd vssd pa_vssd 0.2
lp_vssd pa_vssd 0 1n
rp_vsso vsso pa_vsso 0.2
lp_vsso pa_vsso 0 1n
rp_pre0 vss_pre0 pa_pre0 0.2
lp_pre0 pa_pre0 0 1n
rp_pre1 vss_pre1 pa_pre1 0.2
lp_pre1 pa_pre1 0 1n
rp_pre2 vss_pre2 pa_pre2 0.2
lp_pre2 pa_pre2 0 1n
rp_pre3 vss_pre3 pa_pre3 0.2
lp_pre3 pa_pre3 0 1n

* Reference current from the analog supply
iref sup_a iref 20u

* Reset over the settling, released 10 ns after a clock edge
vrst rst_bench 0 pwl(0 0 0.510u 0 0.511u {vdd})
rrst rst_bench rst_n 50
crst rst_n 0 0.5p

* Bench clock, 20 MHz, 61 cycles
* The clock starts one cycle before the release and stops one cycle after done, because its
* edges cost much of the run and the logic holds its outputs once done is high.
vclk clk_bench 0 pulse(0 {vdd} 0.45u 1n 1n 24n 50n 61)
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

* Wires with their pads, returning to the detector ground
cwire0 in0 0 60p
cpad0 in0 0 1p
cwire1 in1 0 60p
cpad1 in1 0 1p
cwire2 in2 0 60p
cpad2 in2 0 1p
cwire3 in3 0 60p
cpad3 in3 0 1p

* Charges after done
* 100 fC on channel 1 alone, then 100 fC on channel 3 with 5 fC on channel 0 at the same
* instant, then 20 fC on channel 2 alone, then 100 fC on all four at one instant, then 5 fC on
* all four at one instant, then 2 pC on channel 1.
iin0 inj0 0 pwl(0 0 4.9u 0 4.901u 2u 4.905u 0 6.5u 0 6.501u 40u 6.505u 0 7.5u 0 7.501u 2u 7.505u 0)
iin1 inj1 0 pwl(0 0 3.9u 0 3.901u 40u 3.905u 0 6.5u 0 6.501u 40u 6.505u 0 7.5u 0 7.501u 2u 7.505u 0
+ 8.3u 0 8.301u 800u 8.305u 0)
iin2 inj2 0 pwl(0 0 5.7u 0 5.701u 8u 5.705u 0 6.5u 0 6.501u 40u 6.505u 0 7.5u 0 7.501u 2u 7.505u 0)
iin3 inj3 0 pwl(0 0 4.9u 0 4.901u 40u 4.905u 0 6.5u 0 6.501u 40u 6.505u 0 7.5u 0 7.501u 2u 7.505u 0)
vmeas0 in0 inj0 0
vmeas1 in1 inj1 0
vmeas2 in2 inj2 0
vmeas3 in3 inj3 0

* CMOS outputs and SLVS receivers
ctot0 tot0 0 1p
ctot1 tot1 0 1p
ctot2 tot2 0 1p
ctot3 tot3 0 1p
cdone done 0 1p
rterm0 out_p0 out_n0 100
rterm1 out_p1 out_n1 100
rterm2 out_p2 out_n2 100
rterm3 out_p3 out_n3 100
cop0 out_p0 0 2p
con0 out_n0 0 2p
cop1 out_p1 0 2p
con1 out_n1 0 2p
cop2 out_p2 0 2p
con2 out_n2 0 2p
cop3 out_p3 0 2p
con3 out_n3 0 2p

* KLU factors this netlist in about half the time of the default solver. The logic's code models
* lower the time-step tolerance to 1 unless xtrtol sets it, which gave the channel deck half again
* as many time points; 7 is the simulator's usual tolerance.
* The DAC trees leave nodes behind off switches with no DC path, and the kit's resistor and MOS
* models add internal nodes that went singular there, after which the time step collapsed at
* clock edges. rshunt puts 10 GOhm from every node to ground, a leakage of 0.1 nA/V.
.option klu xtrtol=7 rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
save v(rst_n) v(done) v(out_p0) v(out_n0) v(out_p1) v(out_n1) v(out_p2) v(out_n2) v(out_p3) v(out_n3)
+ v(xquad.xchan0.shp) v(xquad.xchan0.shn) v(xquad.xchan1.shp) v(xquad.xchan1.shn)
+ v(xquad.xchan2.shp) v(xquad.xchan2.shn) v(xquad.xchan3.shp) v(xquad.xchan3.shn)
+ i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) i(vsup_a) i(vsup_o)
tran 1n 9.5u 0 5n
let rst_n = v(rst_n)
let done = v(done)
let vod0 = v(out_p0) - v(out_n0)
let vod1 = v(out_p1) - v(out_n1)
let vod2 = v(out_p2) - v(out_n2)
let vod3 = v(out_p3) - v(out_n3)
let vd0 = v(xquad.xchan0.shp) - v(xquad.xchan0.shn)
let vd1 = v(xquad.xchan1.shp) - v(xquad.xchan1.shn)
let vd2 = v(xquad.xchan2.shp) - v(xquad.xchan2.shn)
let vd3 = v(xquad.xchan3.shp) - v(xquad.xchan3.shn)
let iin0 = i(vmeas0)
let iin1 = i(vmeas1)
let iin2 = i(vmeas2)
let iin3 = i(vmeas3)
let idd_a = i(vsup_a)
let idd_o = i(vsup_o)
wrdata quad.dat rst_n done vod0 vod1 vod2 vod3 vd0 vd1 vd2 vd3 iin0 iin1 iin2 iin3 idd_a idd_o
.endc

.end
