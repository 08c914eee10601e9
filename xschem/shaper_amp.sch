v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 40 -140 0 0 0.5 0.5 {}
T {Input pair} 440 -140 0 0 0.5 0.5 {}
T {Output stages} 1740 -140 0 0 0.5 0.5 {}
T {Common-mode feedback} 2980 -140 0 0 0.5 0.5 {}
T {bias diode, 10 uA
L = 1 um for mirror accuracy} 240 185 0 0 0.25 0.25 {}
T {input tail, 8x diode = 80 uA
low VDSAT for 0.45 V inputs at 1.14 V} 640 185 0 0 0.25 0.25 {}
T {CMFB tail, 2x diode = 20 uA} 3840 185 0 0 0.25 0.25 {}
T {output load, about 130 uA
short L keeps the output cap low} 2100 185 0 0 0.25 0.25 {}
T {output load, matches M9} 2670 185 0 1 0.25 0.25 {}
T {input pair, weak inversion
for gm/ID near 20} 300 370 0 0 0.25 0.25 {}
T {input pair, matches M1} 1530 350 0 0 0.25 0.25 {}
T {start-up branch, takes the tail
when both inputs are high
under 10 % in normal use} 840 430 0 1 0.25 0.25 {}
T {start-up branch,
matches M11} 1140 430 0 0 0.25 0.25 {}
T {first-stage load, 4x M15
with equal fingers, short L
keeps the ncm pole high} 320 645 0 0 0.25 0.25 {}
T {first-stage load,
matches M3} 1520 645 0 0 0.25 0.25 {}
T {output driver, gm about
2 mS for the second pole} 2100 685 0 0 0.25 0.25 {}
T {output driver,
matches M5} 2740 685 0 0 0.25 0.25 {}
T {nulling resistor, 1 kOhm
near 1/gm of M5} 1890 300 0 0 0.25 0.25 {}
T {Miller cap,
0.2 pF} 1770 290 0 0 0.25 0.25 {}
T {nulling resistor,
matches R1} 2530 300 0 0 0.25 0.25 {}
T {Miller cap,
matches C1} 2380 300 0 0 0.25 0.25 {}
T {CM sense, 50 kOhm,
light load on the output} 3200 190 0 0 0.25 0.25 {}
T {CM sense, matches R3} 3200 540 0 0 0.25 0.25 {}
T {CM sense bypass, 60 fF,
removes the sense pole} 3040 190 0 1 0.25 0.25 {}
T {CM sense bypass,
matches C3} 3040 540 0 1 0.25 0.25 {}
T {CMFB diode, mirrors
into M3 and M4} 3540 685 0 0 0.25 0.25 {}
T {CMFB diode, balances
the pair drains} 4150 685 0 0 0.25 0.25 {}
T {CMFB pair, sensed side, 3 um
for 60 deg of CM margin at fast
without starving M8 at slow_cold} 3540 250 0 1 0.25 0.25 {}
T {CMFB pair, reference side,
matches M13} 4150 380 0 0 0.25 0.25 {}
N 220 0 220 140 {}
N 180 140 180 60 {}
N 180 140 180 200 {}
N 180 200 220 200 {}
N 220 170 220 260 {}
N 220 260 60 260 {}
N 620 0 620 140 {}
N 580 140 580 60 {}
N 3820 0 3820 140 {}
N 3780 140 3780 60 {}
N 2080 0 2080 140 {}
N 2040 140 2040 60 {}
N 2720 0 2720 140 {}
N 2680 140 2680 60 {}
N 180 60 3780 60 {}
N 500 230 1480 230 {}
N 620 170 620 230 {}
N 500 230 500 290 {}
N 500 320 590 320 {}
N 860 230 860 290 {}
N 860 320 770 320 {}
N 1120 230 1120 290 {}
N 1120 320 1210 320 {}
N 1480 230 1480 290 {}
N 1480 320 1390 320 {}
N 340 320 460 320 {}
N 1520 320 1700 320 {}
N 900 320 1080 320 {}
N 990 320 990 400 {}
N 500 600 500 900 {}
N 1480 600 1480 900 {}
N 500 350 500 570 {}
N 1480 350 1480 570 {}
N 860 350 860 420 {}
N 860 420 500 420 {}
N 1120 350 1120 420 {}
N 1120 420 1480 420 {}
N 460 600 420 600 {}
N 1520 600 1560 600 {}
N 2080 640 2080 900 {}
N 2720 640 2720 900 {}
N 2080 170 2080 610 {}
N 2720 170 2720 610 {}
N 500 500 2000 500 {}
N 2000 500 2000 640 {}
N 2000 640 2040 640 {}
N 1480 540 1800 540 {}
N 1800 540 1800 760 {}
N 1800 760 2640 760 {}
N 2640 760 2640 640 {}
N 2640 640 2680 640 {}
N 1750 500 1750 380 {}
N 1810 380 1890 380 {}
N 1950 380 2080 380 {}
N 2080 380 2200 380 {}
N 2390 760 2390 380 {}
N 2450 380 2530 380 {}
N 2590 380 2720 380 {}
N 2720 380 2840 380 {}
N 3000 240 3180 240 {}
N 3180 240 3180 270 {}
N 3060 240 3060 270 {}
N 3000 520 3180 520 {}
N 3180 520 3180 490 {}
N 3060 520 3060 490 {}
N 3060 330 3060 380 {}
N 3060 380 3060 430 {}
N 3180 330 3180 380 {}
N 3180 380 3180 430 {}
N 3060 380 3640 380 {}
N 3640 380 3640 320 {}
N 3640 320 3680 320 {}
N 3720 640 3720 900 {}
N 4080 640 4080 900 {}
N 3720 230 4080 230 {}
N 3820 170 3820 230 {}
N 3720 230 3720 290 {}
N 3720 320 3810 320 {}
N 4080 230 4080 290 {}
N 4080 320 3990 320 {}
N 4120 320 4180 320 {}
N 3720 350 3720 610 {}
N 4080 350 4080 610 {}
N 3680 640 3680 560 {}
N 3680 560 3720 560 {}
N 4120 640 4120 560 {}
N 4120 560 4080 560 {}
N 0 0 3820 0 {}
N 0 900 4080 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=M0 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=M7 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 140 0 0 {name=M8 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 140 0 0 {name=M9 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 140 0 0 {name=M10 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 320 0 0 {name=M1 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 1 {name=M2 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 1 {name=M11 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 320 0 0 {name=M12 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M3 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 1 {name=M4 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 640 0 0 {name=M5 l=0.15u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 640 0 0 {name=M6 l=0.15u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 320 0 0 {name=M13 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 320 0 1 {name=M14 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 640 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 640 0 1 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1920 380 1 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1780 380 1 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2560 380 1 0 {name=R2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2420 380 1 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3180 300 0 0 {name=R3 w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3180 460 2 0 {name=R4 w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3060 300 0 0 {name=C3 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3060 460 2 0 {name=C4 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 560 230 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 590 320 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 770 320 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 1210 320 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 1390 320 0 0 {name=l5 lab=vdd}
C {lab_wire.sym} 500 400 0 0 {name=l6 sig_type=std_logic lab=x1}
C {lab_wire.sym} 1480 400 0 0 {name=l7 sig_type=std_logic lab=x2}
C {lab_pin.sym} 420 600 0 0 {name=l8 lab=ncm}
C {lab_pin.sym} 1560 600 0 1 {name=l9 lab=ncm}
C {lab_wire.sym} 1850 380 0 0 {name=l10 sig_type=std_logic lab=z1}
C {lab_wire.sym} 2490 380 0 0 {name=l11 sig_type=std_logic lab=z2}
C {lab_pin.sym} 3000 240 0 0 {name=l12 lab=outp}
C {lab_pin.sym} 3000 520 0 0 {name=l13 lab=outn}
C {lab_wire.sym} 3300 380 0 0 {name=l14 sig_type=std_logic lab=cm}
C {lab_wire.sym} 3960 230 0 0 {name=l15 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 3810 320 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 3990 320 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 4180 320 0 1 {name=l18 lab=vcm}
C {lab_wire.sym} 3720 470 0 0 {name=l19 sig_type=std_logic lab=ncm}
C {lab_wire.sym} 4080 470 0 0 {name=l20 sig_type=std_logic lab=nref}
C {ipin.sym} 340 320 0 0 {name=p1 lab=inp}
C {ipin.sym} 1700 320 0 1 {name=p2 lab=inn}
C {opin.sym} 2200 380 0 0 {name=p3 lab=outp}
C {opin.sym} 2840 380 0 0 {name=p4 lab=outn}
C {ipin.sym} 990 400 3 0 {name=p5 lab=vcm}
C {iopin.sym} 60 260 0 1 {name=p6 lab=ib}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 900 0 1 {name=p8 lab=vss}
