* JONTO four-channel calibration logic in d_cosim

* The deck that includes this file defines the model jonto_quad_cal_dut, because only
* the deck sees the project root: .model jonto_quad_cal_dut d_cosim simulation="ivlng"
* sim_args=["$ROOT/build/rtl/jonto_quad_cal_cosim.vvp"]

.subckt jonto_quad_logic clk rst_n cmp0 cmp1 cmp2 cmp3 thr0 thr1 thr2 thr3 hyst_pin0 hyst_pin1
+ t0_0 t1_0 t2_0 t3_0 t4_0 t5_0 search_0 hold_0 hyst0_0 hyst1_0
+ t0_1 t1_1 t2_1 t3_1 t4_1 t5_1 search_1 hold_1 hyst0_1 hyst1_1
+ t0_2 t1_2 t2_2 t3_2 t4_2 t5_2 search_2 hold_2 hyst0_2 hyst1_2
+ t0_3 t1_3 t2_3 t3_3 t4_3 t5_3 search_3 hold_3 hyst0_3 hyst1_3
+ done vdd vss

* Inputs through one threshold at vdd/2
ain [clk rst_n cmp3 cmp2 cmp1 cmp0 thr3 thr2 thr1 thr0 hyst_pin1 hyst_pin0]
+ [dclk drst dcmp3 dcmp2 dcmp1 dcmp0 dthr3 dthr2 dthr1 dthr0 dhp1 dhp0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Four calibration state machines, channel 0 first on the outputs
acal [dclk drst dcmp3 dcmp2 dcmp1 dcmp0 dthr3 dthr2 dthr1 dthr0 dhp1 dhp0]
+ [dt5_0 dt4_0 dt3_0 dt2_0 dt1_0 dt0_0 dsearch_0 dhold_0 dhyst1_0 dhyst0_0
+ dt5_1 dt4_1 dt3_1 dt2_1 dt1_1 dt0_1 dsearch_1 dhold_1 dhyst1_1 dhyst0_1
+ dt5_2 dt4_2 dt3_2 dt2_2 dt1_2 dt0_2 dsearch_2 dhold_2 dhyst1_2 dhyst0_2
+ dt5_3 dt4_3 dt3_3 dt2_3 dt1_3 dt0_3 dsearch_3 dhold_3 dhyst1_3 dhyst0_3
+ ddone] jonto_quad_cal_dut

* Outputs with the drive of a small standard cell
aout [dt5_0 dt4_0 dt3_0 dt2_0 dt1_0 dt0_0 dsearch_0 dhold_0 dhyst1_0 dhyst0_0
+ dt5_1 dt4_1 dt3_1 dt2_1 dt1_1 dt0_1 dsearch_1 dhold_1 dhyst1_1 dhyst0_1
+ dt5_2 dt4_2 dt3_2 dt2_2 dt1_2 dt0_2 dsearch_2 dhold_2 dhyst1_2 dhyst0_2
+ dt5_3 dt4_3 dt3_3 dt2_3 dt1_3 dt0_3 dsearch_3 dhold_3 dhyst1_3 dhyst0_3
+ ddone]
+ [bt5_0 bt4_0 bt3_0 bt2_0 bt1_0 bt0_0 bsearch_0 bhold_0 bhyst1_0 bhyst0_0
+ bt5_1 bt4_1 bt3_1 bt2_1 bt1_1 bt0_1 bsearch_1 bhold_1 bhyst1_1 bhyst0_1
+ bt5_2 bt4_2 bt3_2 bt2_2 bt1_2 bt0_2 bsearch_2 bhold_2 bhyst1_2 bhyst0_2
+ bt5_3 bt4_3 bt3_3 bt2_3 bt1_3 bt0_3 bsearch_3 bhold_3 bhyst1_3 bhyst0_3
+ bdone] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
rt5_0 bt5_0 t5_0 2k
rt4_0 bt4_0 t4_0 2k
rt3_0 bt3_0 t3_0 2k
rt2_0 bt2_0 t2_0 2k
rt1_0 bt1_0 t1_0 2k
rt0_0 bt0_0 t0_0 2k
rsearch_0 bsearch_0 search_0 2k
rhold_0 bhold_0 hold_0 2k
rhyst1_0 bhyst1_0 hyst1_0 2k
rhyst0_0 bhyst0_0 hyst0_0 2k
rt5_1 bt5_1 t5_1 2k
rt4_1 bt4_1 t4_1 2k
rt3_1 bt3_1 t3_1 2k
rt2_1 bt2_1 t2_1 2k
rt1_1 bt1_1 t1_1 2k
rt0_1 bt0_1 t0_1 2k
rsearch_1 bsearch_1 search_1 2k
rhold_1 bhold_1 hold_1 2k
rhyst1_1 bhyst1_1 hyst1_1 2k
rhyst0_1 bhyst0_1 hyst0_1 2k
rt5_2 bt5_2 t5_2 2k
rt4_2 bt4_2 t4_2 2k
rt3_2 bt3_2 t3_2 2k
rt2_2 bt2_2 t2_2 2k
rt1_2 bt1_2 t1_2 2k
rt0_2 bt0_2 t0_2 2k
rsearch_2 bsearch_2 search_2 2k
rhold_2 bhold_2 hold_2 2k
rhyst1_2 bhyst1_2 hyst1_2 2k
rhyst0_2 bhyst0_2 hyst0_2 2k
rt5_3 bt5_3 t5_3 2k
rt4_3 bt4_3 t4_3 2k
rt3_3 bt3_3 t3_3 2k
rt2_3 bt2_3 t2_3 2k
rt1_3 bt1_3 t1_3 2k
rt0_3 bt0_3 t0_3 2k
rsearch_3 bsearch_3 search_3 2k
rhold_3 bhold_3 hold_3 2k
rhyst1_3 bhyst1_3 hyst1_3 2k
rhyst0_3 bhyst0_3 hyst0_3 2k
rdone bdone done 2k

.ends jonto_quad_logic
