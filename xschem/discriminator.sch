v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=dacp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=dacn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=hyst0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=hyst1}
C {opin.sym} -300 240 0 0 {name=p7 lab=tot}
C {opin.sym} -300 280 0 0 {name=p8 lab=cmp}
C {iopin.sym} -300 320 0 0 {name=p9 lab=ib}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode for the 10 uA drawn from ib} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MT1A l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=sp1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {tail unit equal to the diode, 10 uA, split tails keep DC out of RD} 350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MT1B l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail unit, as MT1A} 650 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=sn1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MT2A l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail unit, as MT1A} 950 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=sp2}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MT2B l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail unit, as MT1A} 1250 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=sn2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M1A l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=sp1}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=x}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vdd}
T {wide for low VSG, leaves the tails 0.2 V at slow_cold} 350 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M1B l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M1A} 650 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=sn1}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=y}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M2A l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=sp2}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=dacp}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=y}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=vdd}
T {copy of the signal pair for gain match} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M2B l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M1A} 1250 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 0 {name=l33 lab=sn2}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=dacn}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=x}
C {lab_pin.sym} 1220 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/rppd.sym} 450 400 0 0 {name=RD1 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 370 0 0 {name=l37 lab=sp1}
C {lab_pin.sym} 450 430 0 0 {name=l38 lab=sn1}
T {degeneration, keeps the pair linear beyond 90 mV} 480 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 400 0 0 {name=RD2 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as RD1 so both pairs have one gain} 1100 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 370 0 0 {name=l39 lab=sp2}
C {lab_pin.sym} 1050 430 0 0 {name=l40 lab=sn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=ML1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l41 lab=x}
C {lab_pin.sym} 280 600 0 0 {name=l42 lab=cm}
C {lab_pin.sym} 320 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l44 lab=vss}
T {20 uA, gate on the RL midpoint sets the common mode} 350 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=ML2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as ML1} 650 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=y}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=cm}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RL1 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l49 lab=x}
C {lab_pin.sym} 900 630 0 0 {name=l50 lab=cm}
T {sets the differential gain near 5 with RD} 930 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RL2 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as RL1} 1250 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l51 lab=y}
C {lab_pin.sym} 1200 630 0 0 {name=l52 lab=cm}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l53 lab=w}
C {lab_pin.sym} 280 900 0 0 {name=l54 lab=x}
C {lab_pin.sym} 320 930 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l56 lab=vss}
T {load W/L at shorter L, about 8 uA} 350 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M5} 650 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l57 lab=z}
C {lab_pin.sym} 580 900 0 0 {name=l58 lab=y}
C {lab_pin.sym} 620 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l62 lab=w}
C {lab_pin.sym} 320 830 0 0 {name=l63 lab=w}
C {lab_pin.sym} 320 800 0 0 {name=l64 lab=vdd}
T {mirror load, z is the high-gain node} 350 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M7} 650 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l66 lab=w}
C {lab_pin.sym} 620 830 0 0 {name=l67 lab=z}
C {lab_pin.sym} 620 800 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MH0 l=1.8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l69 lab=h0}
C {lab_pin.sym} 880 1000 0 0 {name=l70 lab=cm}
C {lab_pin.sym} 920 1030 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l72 lab=vss}
T {unit sink, about 2 mV of hysteresis} 950 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MH1 l=1.8u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l73 lab=h1}
C {lab_pin.sym} 1180 1000 0 0 {name=l74 lab=cm}
C {lab_pin.sym} 1220 1030 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l76 lab=vss}
T {double sink} 1250 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l77 lab=h}
C {lab_pin.sym} 880 900 0 0 {name=l78 lab=hyst0}
C {lab_pin.sym} 920 930 0 0 {name=l79 lab=h0}
C {lab_pin.sym} 920 900 0 0 {name=l80 lab=vss}
T {enable switch} 950 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable switch} 1250 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l81 lab=h}
C {lab_pin.sym} 1180 900 0 0 {name=l82 lab=hyst1}
C {lab_pin.sym} 1220 930 0 0 {name=l83 lab=h1}
C {lab_pin.sym} 1220 900 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l85 lab=z}
C {lab_pin.sym} 1480 900 0 0 {name=l86 lab=z3}
C {lab_pin.sym} 1520 930 0 0 {name=l87 lab=h}
C {lab_pin.sym} 1520 900 0 0 {name=l88 lab=vss}
T {pulls z further down while z is low} 1550 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l89 lab=w}
C {lab_pin.sym} 1780 900 0 0 {name=l90 lab=z2}
C {lab_pin.sym} 1820 930 0 0 {name=l91 lab=h}
C {lab_pin.sym} 1820 900 0 0 {name=l92 lab=vss}
T {raises the mirror current while z is high} 1850 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l94 lab=z}
C {lab_pin.sym} 320 1230 0 0 {name=l95 lab=zb}
C {lab_pin.sym} 320 1200 0 0 {name=l96 lab=vdd}
T {first inverter, small load on z} 350 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1350 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum NMOS of the first inverter} 350 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1320 0 0 {name=l97 lab=zb}
C {lab_pin.sym} 280 1350 0 0 {name=l98 lab=z}
C {lab_pin.sym} 320 1380 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 320 1350 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MI2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l102 lab=zb}
C {lab_pin.sym} 620 1230 0 0 {name=l103 lab=z2}
C {lab_pin.sym} 620 1200 0 0 {name=l104 lab=vdd}
T {fan-out 4 stage} 650 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1350 0 0 {name=MI2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width, fan-out 4 stage} 650 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1320 0 0 {name=l105 lab=z2}
C {lab_pin.sym} 580 1350 0 0 {name=l106 lab=zb}
C {lab_pin.sym} 620 1380 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 1350 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MI3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l110 lab=z2}
C {lab_pin.sym} 920 1230 0 0 {name=l111 lab=tot}
C {lab_pin.sym} 920 1200 0 0 {name=l112 lab=vdd}
T {drives 1 pF with edges near 2 ns} 950 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1350 0 0 {name=MI3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width, 1 pF edges} 950 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1320 0 0 {name=l113 lab=tot}
C {lab_pin.sym} 880 1350 0 0 {name=l114 lab=z2}
C {lab_pin.sym} 920 1380 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 920 1350 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MI4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l118 lab=z2}
C {lab_pin.sym} 1220 1230 0 0 {name=l119 lab=cmp}
C {lab_pin.sym} 1220 1200 0 0 {name=l120 lab=vdd}
T {separate driver for the logic input} 1250 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=MI4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, drives only the logic input} 1250 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1320 0 0 {name=l121 lab=cmp}
C {lab_pin.sym} 1180 1350 0 0 {name=l122 lab=z2}
C {lab_pin.sym} 1220 1380 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1220 1350 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MI5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l126 lab=z2}
C {lab_pin.sym} 1520 1230 0 0 {name=l127 lab=z3}
C {lab_pin.sym} 1520 1200 0 0 {name=l128 lab=vdd}
T {drives MK1 from z2, so the steering gates are one complementary pair and zb stays lightly loaded} 1550 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1350 0 0 {name=MI5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MI1N} 1550 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1320 0 0 {name=l129 lab=z3}
C {lab_pin.sym} 1480 1350 0 0 {name=l130 lab=z2}
C {lab_pin.sym} 1520 1380 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1520 1350 0 0 {name=l132 lab=vss}
