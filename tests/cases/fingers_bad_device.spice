* bad_device, extracted by Magic
.subckt bad_device in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.18u pre_layout=0
X1 out in vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.18u pre_layout=0
.ends bad_device
