* two_groups, extracted by Magic
.subckt two_groups in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.18u pre_layout=0
X1 out in vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=0.18u pre_layout=0
X3 out in vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.18u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.18u pre_layout=0
X6 vss out vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.18u pre_layout=0
X7 in vss cap_cmim l=20u w=20u
X8 in vss cap_cmim l=20u w=20u
X9 in net_1 vss rppd l=0.1075m w=1u
X10 in net_1 vss rppd l=0.1075m w=1u
Cw0 in out 1.2e-15
Cw1 in vss 3.4e-15
.ends two_groups
