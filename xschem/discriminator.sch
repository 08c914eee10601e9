v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 40 -120 0 0 0.5 0.5 {}
T {diode for the 10 uA
drawn from ib} 40 290 0 0 0.25 0.25 {}
T {First stage with DAC pair} 480 -120 0 0 0.5 0.5 {}
T {tail unit equal to the diode, 10 uA,
split tails keep DC out of RD} 580 100 0 0 0.25 0.25 {}
T {tail unit, as MT1A} 1020 110 0 0 0.25 0.25 {}
T {tail unit, as MT1A} 1540 110 0 0 0.25 0.25 {}
T {tail unit, as MT1A} 1980 110 0 0 0.25 0.25 {}
T {degeneration, keeps the pair
linear beyond 90 mV} 750 180 0 0 0.25 0.25 {}
T {same as RD1 so both
pairs have one gain} 1710 180 0 0 0.25 0.25 {}
T {wide for low VSG, leaves
the tails 0.2 V at slow_cold} 300 340 0 0 0.25 0.25 {}
T {same as M1A} 960 340 0 0 0.25 0.25 {}
T {copy of the signal pair
for gain match} 1260 340 0 0 0.25 0.25 {}
T {same as M1A} 1920 340 0 0 0.25 0.25 {}
T {sets the differential gain
near 5 with RD} 100 500 0 0 0.25 0.25 {}
T {same as RL1} 1020 520 0 0 0.25 0.25 {}
T {20 uA, gate on the RL midpoint
sets the common mode} 100 680 0 0 0.25 0.25 {}
T {same as ML1} 1020 680 0 0 0.25 0.25 {}
T {Second stage with hysteresis} 2180 -120 0 0 0.5 0.5 {}
T {mirror load, z is the high-gain node} 2400 80 0 0 0.25 0.25 {}
T {same as M7} 3380 110 0 0 0.25 0.25 {}
T {load W/L at shorter L,
about 8 uA} 2100 650 0 0 0.25 0.25 {}
T {same as M5} 3380 690 0 0 0.25 0.25 {}
T {raises the mirror current
while z is high} 2540 290 0 0 0.25 0.25 {}
T {pulls z further down
while z is low} 2900 290 0 0 0.25 0.25 {}
T {enable switch} 2540 440 0 0 0.25 0.25 {}
T {enable switch} 2940 440 0 0 0.25 0.25 {}
T {unit sink, about
2 mV of hysteresis} 2540 580 0 0 0.25 0.25 {}
T {double sink} 2960 580 0 0 0.25 0.25 {}
T {Output inverters} 3480 -120 0 0 0.5 0.5 {}
T {tot and cmp drivers on vddd and vssd,
so their edges stay off the analog returns} 4640 -110 0 0 0.25 0.25 {}
T {first inverter,
small load on z} 3640 260 0 0 0.25 0.25 {}
T {minimum NMOS of
the first inverter} 3640 520 0 0 0.25 0.25 {}
T {fan-out 4 stage} 4040 260 0 0 0.25 0.25 {}
T {half the PMOS width,
fan-out 4 stage} 4040 520 0 0 0.25 0.25 {}
T {drives MK1 from z2, so the steering
gates are one complementary pair
and zb stays lightly loaded} 4440 260 0 0 0.25 0.25 {}
T {as MI1N} 4440 520 0 0 0.25 0.25 {}
T {separate driver for
the logic input} 4840 260 0 0 0.25 0.25 {}
T {minimum, drives only
the logic input} 4840 520 0 0 0.25 0.25 {}
T {drives 1 pF with
edges near 2 ns} 5240 260 0 0 0.25 0.25 {}
T {half the PMOS width,
1 pF edges} 5240 520 0 0 0.25 0.25 {}
N 220 0 220 120 {}
N 220 150 220 200 {}
N 100 200 220 200 {}
N 160 50 160 200 {}
N 160 120 180 120 {}
N 480 0 480 120 {}
N 440 120 440 50 {}
N 920 0 920 120 {}
N 880 120 880 50 {}
N 1440 0 1440 120 {}
N 1400 120 1400 50 {}
N 1880 0 1880 120 {}
N 1840 120 1840 50 {}
N 160 50 1840 50 {}
N 480 150 480 270 {}
N 920 150 920 270 {}
N 1440 150 1440 270 {}
N 1880 150 1880 270 {}
N 480 180 720 180 {}
N 720 240 920 240 {}
N 1440 180 1680 180 {}
N 1680 240 1880 240 {}
N 400 300 440 300 {}
N 960 300 1000 300 {}
N 1360 300 1400 300 {}
N 1920 300 1960 300 {}
N 480 330 480 650 {}
N 920 330 920 650 {}
N 1440 330 1440 400 {}
N 920 400 1440 400 {}
N 1880 330 1880 440 {}
N 480 440 1880 440 {}
N 480 530 640 530 {}
N 760 530 920 530 {}
N 640 590 760 590 {}
N 520 680 880 680 {}
N 700 590 700 680 {}
N 480 680 480 800 {}
N 920 680 920 800 {}
N 2280 0 2280 120 {}
N 3280 0 3280 120 {}
N 2320 120 3240 120 {}
N 2280 180 2360 180 {}
N 2360 180 2360 120 {}
N 2280 150 2280 570 {}
N 3280 150 3280 670 {}
N 2280 600 2280 800 {}
N 3280 700 3280 800 {}
N 1880 440 2120 440 {}
N 2120 440 2120 600 {}
N 2120 600 2240 600 {}
N 920 480 2040 480 {}
N 2040 480 2040 700 {}
N 2040 700 3240 700 {}
N 2280 220 2480 220 {}
N 3280 220 3080 220 {}
N 2480 280 2480 370 {}
N 3080 280 3080 370 {}
N 2480 340 3080 340 {}
N 2400 400 2440 400 {}
N 3120 400 3160 400 {}
N 2480 430 2480 510 {}
N 3080 430 3080 510 {}
N 2520 540 3040 540 {}
N 2780 540 2780 500 {}
N 2480 540 2480 620 {}
N 3080 540 3080 620 {}
N 2480 620 3080 620 {}
N 3560 0 3560 320 {}
N 3560 480 3560 800 {}
N 3520 320 3520 480 {}
N 3560 350 3560 450 {}
N 3960 0 3960 320 {}
N 3960 480 3960 800 {}
N 3920 320 3920 480 {}
N 3960 350 3960 450 {}
N 4360 0 4360 320 {}
N 4360 480 4360 800 {}
N 4320 320 4320 480 {}
N 4360 350 4360 450 {}
N 4760 0 4760 320 {}
N 4760 480 4760 800 {}
N 4720 320 4720 480 {}
N 4760 350 4760 450 {}
N 5160 0 5160 320 {}
N 5160 480 5160 800 {}
N 5120 320 5120 480 {}
N 5160 350 5160 450 {}
N 3280 400 3520 400 {}
N 3560 400 3920 400 {}
N 3960 400 4200 400 {}
N 4200 400 4200 640 {}
N 4200 640 5120 640 {}
N 4320 640 4320 480 {}
N 4720 640 4720 480 {}
N 5120 640 5120 480 {}
N 4360 400 4480 400 {}
N 4760 400 4880 400 {}
N 5160 400 5280 400 {}
N -40 0 4360 0 {}
N 4600 0 5160 0 {}
N -40 800 4360 800 {}
N 4600 800 5160 800 {}
C {ipin.sym} 400 300 0 0 {name=p1 lab=inp}
C {ipin.sym} 1000 300 0 1 {name=p2 lab=inn}
C {ipin.sym} 1360 300 0 0 {name=p3 lab=dacp}
C {ipin.sym} 1960 300 0 1 {name=p4 lab=dacn}
C {ipin.sym} 2400 400 0 0 {name=p5 lab=hyst0}
C {ipin.sym} 3160 400 0 1 {name=p6 lab=hyst1}
C {opin.sym} 5280 400 0 0 {name=p7 lab=tot}
C {opin.sym} 4880 400 0 0 {name=p8 lab=cmp}
C {iopin.sym} 100 200 0 1 {name=p9 lab=ib}
C {iopin.sym} -40 0 0 1 {name=p10 lab=vdd}
C {iopin.sym} -40 800 0 1 {name=p11 lab=vss}
C {iopin.sym} 4600 0 0 1 {name=p12 lab=vddd}
C {iopin.sym} 4600 800 0 1 {name=p13 lab=vssd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 120 0 0 {name=MT1A l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MT1B l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 120 0 0 {name=MT2A l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 120 0 0 {name=MT2B l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=M1A l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 300 0 1 {name=M1B l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 300 0 0 {name=M2A l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 1 {name=M2B l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 210 0 1 {name=RD1 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1680 210 0 1 {name=RD2 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 680 0 1 {name=ML1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 680 0 0 {name=ML2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 560 0 1 {name=RL1 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 560 0 0 {name=RL2 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 600 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 700 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 120 0 1 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 120 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 540 0 1 {name=MH0 l=1.8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 540 0 0 {name=MH1 l=1.8u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 400 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 1 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 250 0 1 {name=MK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 250 0 0 {name=MK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 320 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 480 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 320 0 0 {name=MI2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 480 0 0 {name=MI2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 320 0 0 {name=MI3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 480 0 0 {name=MI3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 320 0 0 {name=MI4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 480 0 0 {name=MI4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 320 0 0 {name=MI5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 480 0 0 {name=MI5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 1440 300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 1880 300 0 0 {name=l4 lab=vdd}
C {lab_wire.sym} 540 180 0 0 {name=l5 lab=sp1}
C {lab_wire.sym} 860 240 0 0 {name=l6 lab=sn1}
C {lab_wire.sym} 1500 180 0 0 {name=l7 lab=sp2}
C {lab_wire.sym} 1820 240 0 0 {name=l8 lab=sn2}
C {lab_wire.sym} 1140 400 0 0 {name=l9 lab=y}
C {lab_wire.sym} 1140 440 0 0 {name=l10 lab=x}
C {lab_wire.sym} 700 640 1 0 {name=l11 lab=cm}
C {lab_wire.sym} 2280 420 1 0 {name=l12 lab=w}
C {lab_wire.sym} 3280 420 1 0 {name=l13 lab=z}
C {lab_wire.sym} 1960 480 0 0 {name=l14 lab=y}
C {lab_pin.sym} 2440 250 0 0 {name=l15 lab=z2}
C {lab_pin.sym} 3120 250 0 1 {name=l16 lab=z3}
C {lab_pin.sym} 2480 250 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 3080 250 0 0 {name=l18 lab=vss}
C {lab_wire.sym} 2780 340 0 0 {name=l19 lab=h}
C {lab_pin.sym} 2480 400 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 3080 400 0 0 {name=l21 lab=vss}
C {lab_wire.sym} 2480 480 1 0 {name=l22 lab=h0}
C {lab_wire.sym} 3080 480 1 0 {name=l23 lab=h1}
C {lab_pin.sym} 2780 500 1 0 {name=l24 lab=cm}
C {lab_pin.sym} 2480 620 0 0 {name=l25 lab=vss}
C {lab_wire.sym} 3740 400 0 0 {name=l26 lab=zb}
C {lab_wire.sym} 4260 640 0 0 {name=l27 lab=z2}
C {lab_pin.sym} 4480 400 0 1 {name=l28 lab=z3}
