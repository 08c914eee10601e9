* JONTO four-channel macro

.include spice/jonto_channel.spice
.include spice/jonto_quad_logic.spice

.subckt jonto_quad in0 in1 in2 in3 iref clk rst_n thr0 thr1 thr2 thr3 hyst_pin0 hyst_pin1
+ tot0 tot1 tot2 tot3 out_p0 out_n0 out_p1 out_n1 out_p2 out_n2 out_p3 out_n3 done
+ vdda vss vss_pre0 vss_pre1 vss_pre2 vss_pre3 vddd vssd vddo vsso

* Central bias
xbias iref ib0 ib1 ib2 ib3 ref0 ref1 ref2 ref3 vdda vss quad_bias

* Reference lines to the channels
* Each line runs about 600 um from the centre and ends on its own decoupling capacitor,
* 2 pF against the channel diode's 5 kOhm, so a step on one channel's iref node stays local.
cw_ib0 ib0 vss 120f
cw_ib1 ib1 vss 120f
cw_ib2 ib2 vss 120f
cw_ib3 ib3 vss 120f
XCIB0 ib0 vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCIB1 ib1 vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCIB2 ib2 vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCIB3 ib3 vss cap_cmim w=36.5e-6 l=36.5e-6 m=1

* Channels
xchan0 in0 ib0 tot0 cmp0 t0_0 t1_0 t2_0 t3_0 t4_0 t5_0 search_0 hold_0 hyst0_0 hyst1_0 s2p_0 s2n_0 vdda vss vss_pre0 vddd vssd jonto_channel
xchan1 in1 ib1 tot1 cmp1 t0_1 t1_1 t2_1 t3_1 t4_1 t5_1 search_1 hold_1 hyst0_1 hyst1_1 s2p_1 s2n_1 vdda vss vss_pre1 vddd vssd jonto_channel
xchan2 in2 ib2 tot2 cmp2 t0_2 t1_2 t2_2 t3_2 t4_2 t5_2 search_2 hold_2 hyst0_2 hyst1_2 s2p_2 s2n_2 vdda vss vss_pre2 vddd vssd jonto_channel
xchan3 in3 ib3 tot3 cmp3 t0_3 t1_3 t2_3 t3_3 t4_3 t5_3 search_3 hold_3 hyst0_3 hyst1_3 s2p_3 s2n_3 vdda vss vss_pre3 vddd vssd jonto_channel

* Calibration logic
xlogic clk rst_n cmp0 cmp1 cmp2 cmp3 thr0 thr1 thr2 thr3 hyst_pin0 hyst_pin1
+ t0_0 t1_0 t2_0 t3_0 t4_0 t5_0 search_0 hold_0 hyst0_0 hyst1_0
+ t0_1 t1_1 t2_1 t3_1 t4_1 t5_1 search_1 hold_1 hyst0_1 hyst1_1
+ t0_2 t1_2 t2_2 t3_2 t4_2 t5_2 search_2 hold_2 hyst0_2 hyst1_2
+ t0_3 t1_3 t2_3 t3_3 t4_3 t5_3 search_3 hold_3 hyst0_3 hyst1_3
+ done vddd vssd jonto_quad_logic

* SLVS drivers
xdrv0 tot0 ref0 out_p0 out_n0 vddo vsso slvs_driver
xdrv1 tot1 ref1 out_p1 out_n1 vddo vsso slvs_driver
xdrv2 tot2 ref2 out_p2 out_n2 vddo vsso slvs_driver
xdrv3 tot3 ref3 out_p3 out_n3 vddo vsso slvs_driver

* Wire loads
* Driver references from the centre, about 600 um each
cw_ref0 ref0 vss 120f
cw_ref1 ref1 vss 120f
cw_ref2 ref2 vss 120f
cw_ref3 ref3 vss 120f
* tot runs about 200 um from the discriminator to its driver
cw_tot0 tot0 vssd 40f
cw_tot1 tot1 vssd 40f
cw_tot2 tot2 vssd 40f
cw_tot3 tot3 vssd 40f
* SLVS outputs to their pads, about 300 um each
cw_out_p0 out_p0 vsso 60f
cw_out_n0 out_n0 vsso 60f
cw_out_p1 out_p1 vsso 60f
cw_out_n1 out_n1 vsso 60f
cw_out_p2 out_p2 vsso 60f
cw_out_n2 out_n2 vsso 60f
cw_out_p3 out_p3 vsso 60f
cw_out_n3 out_n3 vsso 60f

* Supply decoupling
* Each supply pair meets 1 nH and 0.2 Ohm at its pins, which rang with the die's own capacitance
* after every edge. Each pair gets cap_cmim on chip in series with an rsil near sqrt(L/C), so the
* resonance is damped rather than only moved down.
* vdda: 4 x 15 pF, 16 Ohm each, 4 Ohm together against sqrt(1 nH / 60 pF) = 4.1 Ohm
XCDA0 vdda da0 cap_cmim w=100e-6 l=100e-6 m=1
XCDA1 vdda da1 cap_cmim w=100e-6 l=100e-6 m=1
XCDA2 vdda da2 cap_cmim w=100e-6 l=100e-6 m=1
XCDA3 vdda da3 cap_cmim w=100e-6 l=100e-6 m=1
XRDA0 da0 vss vss rsil w=4e-6 l=9.1e-6 m=1 b=0
XRDA1 da1 vss vss rsil w=4e-6 l=9.1e-6 m=1 b=0
XRDA2 da2 vss vss rsil w=4e-6 l=9.1e-6 m=1 b=0
XRDA3 da3 vss vss rsil w=4e-6 l=9.1e-6 m=1 b=0
* vddo: 2 x 15 pF, 11.6 Ohm each, 5.8 Ohm together against sqrt(1 nH / 30 pF)
XCDO0 vddo do0 cap_cmim w=100e-6 l=100e-6 m=1
XCDO1 vddo do1 cap_cmim w=100e-6 l=100e-6 m=1
XRDO0 do0 vsso vsso rsil w=4e-6 l=6.6e-6 m=1 b=0
XRDO1 do1 vsso vsso rsil w=4e-6 l=6.6e-6 m=1 b=0
* vddd: 15 pF with 8.2 Ohm, sqrt(1 nH / 15 pF)
XCDD0 vddd dd0 cap_cmim w=100e-6 l=100e-6 m=1
XRDD0 dd0 vssd vssd rsil w=4e-6 l=4.7e-6 m=1 b=0

.ends jonto_quad
