v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current mirrors} 40 -120 0 0 0.5 0.5 {}
T {Common-mode divider} 1880 -120 0 0 0.5 0.5 {}
T {diode, two unit fingers
for 20 uA} 270 450 0 0 0.25 0.25 {}
T {20 uA, two units, L = 2 um
for output resistance} 610 450 0 0 0.25 0.25 {}
T {10 uA, one unit} 950 450 0 0 0.25 0.25 {}
T {10 uA, one unit} 1290 450 0 0 0.25 0.25 {}
T {10 uA, one unit} 1630 450 0 0 0.25 0.25 {}
T {three equal units give vdd/3
at every corner, 52 kOhm each,
7.7 uA} 2070 110 0 1 0.25 0.25 {}
T {same unit as R0} 2070 290 0 1 0.25 0.25 {}
T {same unit as R0} 2070 440 0 1 0.25 0.25 {}
T {0.94 pF, 35 kOhm source,
33 ns} 2540 500 0 0 0.25 0.25 {}
N 0 0 2100 0 {}
N 0 600 2520 600 {}
N 260 400 260 600 {}
N 80 160 260 160 {}
N 260 160 260 300 {}
N 260 300 260 370 {}
N 220 400 220 300 {}
N 600 400 600 600 {}
N 600 370 600 340 {}
N 600 340 680 340 {}
N 560 400 560 300 {}
N 940 400 940 600 {}
N 940 370 940 340 {}
N 940 340 1020 340 {}
N 900 400 900 300 {}
N 1280 400 1280 600 {}
N 1280 370 1280 340 {}
N 1280 340 1360 340 {}
N 1240 400 1240 300 {}
N 1620 400 1620 600 {}
N 1620 370 1620 340 {}
N 1620 340 1700 340 {}
N 1580 400 1580 300 {}
N 220 300 1580 300 {}
N 2100 0 2100 120 {}
N 2100 180 2100 270 {}
N 2100 330 2100 420 {}
N 2100 375 2650 375 {}
N 2520 375 2520 420 {}
N 2100 480 2100 600 {}
N 2520 480 2520 600 {}
C {ipin.sym} 80 160 0 0 {name=p1 lab=iref}
C {opin.sym} 680 340 0 0 {name=p2 lab=ib_pre}
C {opin.sym} 1020 340 0 0 {name=p3 lab=ib_sh1}
C {opin.sym} 1360 340 0 0 {name=p4 lab=ib_sh2}
C {opin.sym} 1700 340 0 0 {name=p5 lab=ib_disc}
C {opin.sym} 2650 375 0 0 {name=p6 lab=vcm}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 600 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=M0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 400 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2100 150 0 0 {name=R0 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 450 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2520 450 0 0 {name=C0 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2100 225 0 0 {name=l1 sig_type=std_logic lab=vcm_mid}
