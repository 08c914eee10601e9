v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistor string} 40 -200 0 0 0.5 0.5 {}
T {Tap switch trees} 1000 -200 0 0 0.5 0.5 {}
T {Code inverters} 40 1040 0 0 0.5 0.5 {}
T {Tap decoder} 2400 1040 0 0 0.5 0.5 {}
T {Search mux} 4200 1040 0 0 0.5 0.5 {}
T {135 units in series, 540 segments,
string is 860 segments} 400 60 0 0 0.25 0.25 {}
T {unit 1 x 2 um, four in parallel per segment,
one unit everywhere keeps the ratio
at every corner} 400 360 0 0 0.25 0.25 {}
T {64 units in series, 256 segments,
put tap 31.5 at vdd/3} 400 660 0 0 0.25 0.25 {}
T {NMOS switch at taps near vdd/3,
a code step settles in 13 ns at slow_cold} 1000 380 0 0 0.25 0.25 {}
T {same switch as tree A} 1000 780 0 0 0.25 0.25 {}
T {inverter, light fan-out} 40 1100 0 0 0.25 0.25 {}
T {NOR, d0 drives 16 tree-A gates} 2400 1100 0 0 0.25 0.25 {}
T {e0 = d3 while search is low, else 0} 7700 1300 0 0 0.25 0.25 {}
T {e4 = d0 while search is high, else 0} 8850 1300 0 0 0.25 0.25 {}
T {transmission-gate mux on search} 4200 1100 0 0 0.25 0.25 {}
N 300 70 300 30 {bus=true}
N 300 130 300 170 {bus=true}
N 300 370 300 330 {bus=true}
N 300 430 300 470 {bus=true}
N 300 670 300 630 {bus=true}
N 300 730 300 770 {bus=true}
N 1270 270 1220 270 {bus=true}
N 1300 230 1300 190 {bus=true}
N 1300 270 1300 330 {}
N 1330 270 1380 270 {bus=true}
N 1830 270 1780 270 {bus=true}
N 1860 230 1860 190 {bus=true}
N 1860 270 1860 330 {}
N 1890 270 1940 270 {bus=true}
N 2390 270 2340 270 {bus=true}
N 2420 230 2420 190 {bus=true}
N 2420 270 2420 330 {}
N 2450 270 2500 270 {bus=true}
N 2950 270 2900 270 {bus=true}
N 2980 230 2980 190 {bus=true}
N 2980 270 2980 330 {}
N 3010 270 3060 270 {bus=true}
N 3510 270 3460 270 {bus=true}
N 3540 230 3540 190 {bus=true}
N 3540 270 3540 330 {}
N 3570 270 3690 270 {}
N 1270 670 1220 670 {bus=true}
N 1300 630 1300 590 {bus=true}
N 1300 670 1300 730 {}
N 1330 670 1380 670 {bus=true}
N 1830 670 1780 670 {bus=true}
N 1860 630 1860 590 {bus=true}
N 1860 670 1860 730 {}
N 1890 670 1940 670 {bus=true}
N 2390 670 2340 670 {bus=true}
N 2420 630 2420 590 {bus=true}
N 2420 670 2420 730 {}
N 2450 670 2500 670 {bus=true}
N 2950 670 2900 670 {bus=true}
N 2980 630 2980 590 {bus=true}
N 2980 670 2980 730 {}
N 3010 670 3060 670 {bus=true}
N 3510 670 3460 670 {bus=true}
N 3540 630 3540 590 {bus=true}
N 3540 670 3540 730 {}
N 3570 670 3690 670 {}
N 270 1200 270 1420 {}
N 270 1580 270 1800 {}
N 270 1450 270 1550 {}
N 270 1500 340 1500 {}
N 230 1420 230 1580 {}
N 170 1500 230 1500 {}
N 570 1200 570 1420 {}
N 570 1580 570 1800 {}
N 570 1450 570 1550 {}
N 570 1500 640 1500 {}
N 530 1420 530 1580 {}
N 470 1500 530 1500 {}
N 870 1200 870 1420 {}
N 870 1580 870 1800 {}
N 870 1450 870 1550 {}
N 870 1500 940 1500 {}
N 830 1420 830 1580 {}
N 770 1500 830 1500 {}
N 1170 1200 1170 1420 {}
N 1170 1580 1170 1800 {}
N 1170 1450 1170 1550 {}
N 1170 1500 1240 1500 {}
N 1130 1420 1130 1580 {}
N 1070 1500 1130 1500 {}
N 1470 1200 1470 1420 {}
N 1470 1580 1470 1800 {}
N 1470 1450 1470 1550 {}
N 1470 1500 1540 1500 {}
N 1430 1420 1430 1580 {}
N 1370 1500 1430 1500 {}
N 1770 1200 1770 1420 {}
N 1770 1580 1770 1800 {}
N 1770 1450 1770 1550 {}
N 1770 1500 1840 1500 {}
N 1730 1420 1730 1580 {}
N 1670 1500 1730 1500 {}
N 2070 1200 2070 1420 {}
N 2070 1580 2070 1800 {}
N 2070 1450 2070 1550 {}
N 2070 1500 2140 1500 {}
N 2030 1420 2030 1580 {}
N 1970 1500 2030 1500 {}
N 2520 1200 2520 1300 {}
N 2520 1400 2580 1400 {}
N 2520 1330 2520 1370 {}
N 2520 1430 2520 1590 {}
N 2520 1510 2680 1510 {}
N 2680 1510 2680 1590 {}
N 2680 1510 2760 1510 {}
N 2520 1620 2520 1800 {}
N 2680 1620 2680 1800 {}
N 2400 1300 2480 1300 {}
N 2440 1300 2440 1620 {}
N 2440 1620 2480 1620 {}
N 2400 1400 2480 1400 {}
N 2640 1620 2600 1620 {}
N 2600 1620 2600 1560 {}
N 2600 1560 2460 1560 {}
N 2460 1560 2460 1400 {}
N 2970 1200 2970 1300 {}
N 2970 1400 3030 1400 {}
N 2970 1330 2970 1370 {}
N 2970 1430 2970 1590 {}
N 2970 1510 3130 1510 {}
N 3130 1510 3130 1590 {}
N 3130 1510 3210 1510 {}
N 2970 1620 2970 1800 {}
N 3130 1620 3130 1800 {}
N 2850 1300 2930 1300 {}
N 2890 1300 2890 1620 {}
N 2890 1620 2930 1620 {}
N 2850 1400 2930 1400 {}
N 3090 1620 3050 1620 {}
N 3050 1620 3050 1560 {}
N 3050 1560 2910 1560 {}
N 2910 1560 2910 1400 {}
N 3420 1200 3420 1300 {}
N 3420 1400 3480 1400 {}
N 3420 1330 3420 1370 {}
N 3420 1430 3420 1590 {}
N 3420 1510 3580 1510 {}
N 3580 1510 3580 1590 {}
N 3580 1510 3660 1510 {}
N 3420 1620 3420 1800 {}
N 3580 1620 3580 1800 {}
N 3300 1300 3380 1300 {}
N 3340 1300 3340 1620 {}
N 3340 1620 3380 1620 {}
N 3300 1400 3380 1400 {}
N 3540 1620 3500 1620 {}
N 3500 1620 3500 1560 {}
N 3500 1560 3360 1560 {}
N 3360 1560 3360 1400 {}
N 3870 1200 3870 1300 {}
N 3870 1400 3930 1400 {}
N 3870 1330 3870 1370 {}
N 3870 1430 3870 1590 {}
N 3870 1510 4030 1510 {}
N 4030 1510 4030 1590 {}
N 4030 1510 4110 1510 {}
N 3870 1620 3870 1800 {}
N 4030 1620 4030 1800 {}
N 3750 1300 3830 1300 {}
N 3790 1300 3790 1620 {}
N 3790 1620 3830 1620 {}
N 3750 1400 3830 1400 {}
N 3990 1620 3950 1620 {}
N 3950 1620 3950 1560 {}
N 3950 1560 3810 1560 {}
N 3810 1560 3810 1400 {}
N 4320 1500 4380 1500 {}
N 4600 1500 4520 1500 {}
N 4320 1470 4320 1440 {}
N 4320 1440 4600 1440 {}
N 4600 1440 4600 1470 {}
N 4320 1530 4320 1560 {}
N 4320 1560 4600 1560 {}
N 4600 1560 4600 1530 {}
N 4280 1500 4250 1500 {}
N 4640 1500 4670 1500 {}
N 4460 1560 4460 1600 {}
N 4460 1440 4460 1400 {}
N 4900 1500 4960 1500 {}
N 5180 1500 5100 1500 {}
N 4900 1470 4900 1440 {}
N 4900 1440 5180 1440 {}
N 5180 1440 5180 1470 {}
N 4900 1530 4900 1560 {}
N 4900 1560 5180 1560 {}
N 5180 1560 5180 1530 {}
N 4860 1500 4830 1500 {}
N 5220 1500 5250 1500 {}
N 5040 1560 5040 1600 {}
N 5040 1440 5040 1400 {}
N 4460 1400 5040 1400 {}
N 5040 1400 5140 1400 {}
N 5470 1500 5530 1500 {}
N 5750 1500 5670 1500 {}
N 5470 1470 5470 1440 {}
N 5470 1440 5750 1440 {}
N 5750 1440 5750 1470 {}
N 5470 1530 5470 1560 {}
N 5470 1560 5750 1560 {}
N 5750 1560 5750 1530 {}
N 5430 1500 5400 1500 {}
N 5790 1500 5820 1500 {}
N 5610 1560 5610 1600 {}
N 5610 1440 5610 1400 {}
N 6050 1500 6110 1500 {}
N 6330 1500 6250 1500 {}
N 6050 1470 6050 1440 {}
N 6050 1440 6330 1440 {}
N 6330 1440 6330 1470 {}
N 6050 1530 6050 1560 {}
N 6050 1560 6330 1560 {}
N 6330 1560 6330 1530 {}
N 6010 1500 5980 1500 {}
N 6370 1500 6400 1500 {}
N 6190 1560 6190 1600 {}
N 6190 1440 6190 1400 {}
N 5610 1400 6190 1400 {}
N 6190 1400 6290 1400 {}
N 6620 1500 6680 1500 {}
N 6900 1500 6820 1500 {}
N 6620 1470 6620 1440 {}
N 6620 1440 6900 1440 {}
N 6900 1440 6900 1470 {}
N 6620 1530 6620 1560 {}
N 6620 1560 6900 1560 {}
N 6900 1560 6900 1530 {}
N 6580 1500 6550 1500 {}
N 6940 1500 6970 1500 {}
N 6760 1560 6760 1600 {}
N 6760 1440 6760 1400 {}
N 7200 1500 7260 1500 {}
N 7480 1500 7400 1500 {}
N 7200 1470 7200 1440 {}
N 7200 1440 7480 1440 {}
N 7480 1440 7480 1470 {}
N 7200 1530 7200 1560 {}
N 7200 1560 7480 1560 {}
N 7480 1560 7480 1530 {}
N 7160 1500 7130 1500 {}
N 7520 1500 7550 1500 {}
N 7340 1560 7340 1600 {}
N 7340 1440 7340 1400 {}
N 6760 1400 7340 1400 {}
N 7340 1400 7440 1400 {}
N 7770 1500 7830 1500 {}
N 8050 1500 7970 1500 {}
N 7770 1470 7770 1440 {}
N 7770 1440 8050 1440 {}
N 8050 1440 8050 1470 {}
N 7770 1530 7770 1560 {}
N 7770 1560 8050 1560 {}
N 8050 1560 8050 1530 {}
N 7730 1500 7700 1500 {}
N 8090 1500 8120 1500 {}
N 7910 1560 7910 1600 {}
N 7910 1440 7910 1400 {}
N 8350 1500 8350 1800 {}
N 8310 1500 8280 1500 {}
N 8350 1470 8350 1400 {}
N 7910 1400 8350 1400 {}
N 8350 1400 8450 1400 {}
N 8920 1500 8980 1500 {}
N 9200 1500 9120 1500 {}
N 8920 1470 8920 1440 {}
N 8920 1440 9200 1440 {}
N 9200 1440 9200 1470 {}
N 8920 1530 8920 1560 {}
N 8920 1560 9200 1560 {}
N 9200 1560 9200 1530 {}
N 8880 1500 8850 1500 {}
N 9240 1500 9270 1500 {}
N 9060 1560 9060 1600 {}
N 9060 1440 9060 1400 {}
N 9500 1500 9500 1800 {}
N 9460 1500 9430 1500 {}
N 9500 1470 9500 1400 {}
N 9060 1400 9500 1400 {}
N 9500 1400 9600 1400 {}
N 0 1200 3870 1200 {}
N 0 1800 9500 1800 {}
C {ipin.sym} 170 1500 0 0 {name=p1 lab=t0}
C {ipin.sym} 470 1500 0 0 {name=p2 lab=t1}
C {ipin.sym} 770 1500 0 0 {name=p3 lab=t2}
C {ipin.sym} 1070 1500 0 0 {name=p4 lab=t3}
C {ipin.sym} 1370 1500 0 0 {name=p5 lab=t4}
C {ipin.sym} 1670 1500 0 0 {name=p6 lab=t5}
C {ipin.sym} 1970 1500 0 0 {name=p7 lab=search}
C {opin.sym} 3690 270 0 0 {name=p8 lab=dacp}
C {opin.sym} 3690 670 0 0 {name=p9 lab=dacn}
C {iopin.sym} 0 1200 0 1 {name=p10 lab=vdd}
C {iopin.sym} 0 1800 0 1 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=RB[0..63] w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RS[0..255] w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RT[0..134] w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1420 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1580 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1420 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1580 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1420 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1580 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 1420 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1580 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 1420 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1580 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1420 0 0 {name=MIP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1580 0 0 {name=MIN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 1420 0 0 {name=MIP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1580 0 0 {name=MIN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1300 0 0 {name=MDP0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1400 0 0 {name=MDP0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1620 0 0 {name=MDN0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1620 0 0 {name=MDN0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 1300 0 0 {name=MDP1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 1400 0 0 {name=MDP1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 1620 0 0 {name=MDN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3110 1620 0 0 {name=MDN1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1300 0 0 {name=MDP2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1400 0 0 {name=MDP2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1620 0 0 {name=MDN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 1620 0 0 {name=MDN2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 1300 0 0 {name=MDP3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 1400 0 0 {name=MDP3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 1620 0 0 {name=MDN3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4010 1620 0 0 {name=MDN3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1500 0 0 {name=MEN1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 1500 0 1 {name=MEP1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 1500 0 0 {name=MEN1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1500 0 1 {name=MEP1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 1500 0 0 {name=MEN2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5770 1500 0 1 {name=MEP2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6030 1500 0 0 {name=MEN2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6350 1500 0 1 {name=MEP2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 1500 0 0 {name=MEN3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6920 1500 0 1 {name=MEP3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7180 1500 0 0 {name=MEN3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7500 1500 0 1 {name=MEP3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7750 1500 0 0 {name=MEN0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8070 1500 0 1 {name=MEP0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8330 1500 0 0 {name=MEN0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8900 1500 0 0 {name=MEN4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9220 1500 0 1 {name=MEP4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9480 1500 0 0 {name=MEN4b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 1 0 {name=MA0_[0..63] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 250 1 0 {name=MA2_[0..15] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 250 1 0 {name=MA3_[0..7] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 250 1 0 {name=MA4_[0..3] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 250 1 0 {name=MA5_[0..1] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 650 1 0 {name=MB0_[0..79] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 650 1 0 {name=MB2_[0..15] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 650 1 0 {name=MB3_[0..7] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 650 1 0 {name=MB4_[0..3] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 650 1 0 {name=MB5_[0..1] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l1 lab=rt[1..134],vdd}
C {lab_pin.sym} 300 170 0 0 {name=l2 lab=tap64,rt[1..134]}
C {lab_pin.sym} 300 330 0 0 {name=l3 lab=tap[1..64]*4}
C {lab_pin.sym} 300 470 0 0 {name=l4 lab=tap[0..63]*4}
C {lab_pin.sym} 300 630 0 0 {name=l5 lab=rb[1..63],tap0}
C {lab_pin.sym} 300 770 0 0 {name=l6 lab=vss,rb[1..63]}
C {lab_pin.sym} 1220 270 0 0 {name=l7 lab=tap[0..63]}
C {lab_pin.sym} 1300 190 0 0 {name=l8 lab=16*d[0..3]}
C {lab_pin.sym} 1300 330 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 1380 270 0 1 {name=l10 lab=a1_[0..15]*4}
C {lab_pin.sym} 1780 270 0 0 {name=l11 lab=a1_[0..15]}
C {lab_pin.sym} 1860 190 0 0 {name=l12 lab=8*(t2b,t2)}
C {lab_pin.sym} 1860 330 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1940 270 0 1 {name=l14 lab=a2_[0..7]*2}
C {lab_pin.sym} 2340 270 0 0 {name=l15 lab=a2_[0..7]}
C {lab_pin.sym} 2420 190 0 0 {name=l16 lab=4*(t3b,t3)}
C {lab_pin.sym} 2420 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 2500 270 0 1 {name=l18 lab=a3_[0..3]*2}
C {lab_pin.sym} 2900 270 0 0 {name=l19 lab=a3_[0..3]}
C {lab_pin.sym} 2980 190 0 0 {name=l20 lab=2*(t4b,t4)}
C {lab_pin.sym} 2980 330 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 3060 270 0 1 {name=l22 lab=a4_[0..1]*2}
C {lab_pin.sym} 3460 270 0 0 {name=l23 lab=a4_[0..1]}
C {lab_pin.sym} 3540 190 0 0 {name=l24 lab=t5b,t5}
C {lab_pin.sym} 3540 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1220 670 0 0 {name=l26 lab=tap[0..4..4..16]}
C {lab_pin.sym} 1300 590 0 0 {name=l27 lab=16*e[0..4]}
C {lab_pin.sym} 1300 730 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1380 670 0 1 {name=l29 lab=b1_[0..15]*5}
C {lab_pin.sym} 1780 670 0 0 {name=l30 lab=b1_[0..15]}
C {lab_pin.sym} 1860 590 0 0 {name=l31 lab=8*(t2,t2b)}
C {lab_pin.sym} 1860 730 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1940 670 0 1 {name=l33 lab=b2_[0..7]*2}
C {lab_pin.sym} 2340 670 0 0 {name=l34 lab=b2_[0..7]}
C {lab_pin.sym} 2420 590 0 0 {name=l35 lab=4*(t3,t3b)}
C {lab_pin.sym} 2420 730 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 2500 670 0 1 {name=l37 lab=b3_[0..3]*2}
C {lab_pin.sym} 2900 670 0 0 {name=l38 lab=b3_[0..3]}
C {lab_pin.sym} 2980 590 0 0 {name=l39 lab=2*(t4,t4b)}
C {lab_pin.sym} 2980 730 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 3060 670 0 1 {name=l41 lab=b4_[0..1]*2}
C {lab_pin.sym} 3460 670 0 0 {name=l42 lab=b4_[0..1]}
C {lab_pin.sym} 3540 590 0 0 {name=l43 lab=t5,t5b}
C {lab_pin.sym} 3540 730 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 340 1500 0 1 {name=l45 lab=t0b}
C {lab_pin.sym} 640 1500 0 1 {name=l46 lab=t1b}
C {lab_pin.sym} 940 1500 0 1 {name=l47 lab=t2b}
C {lab_pin.sym} 1240 1500 0 1 {name=l48 lab=t3b}
C {lab_pin.sym} 1540 1500 0 1 {name=l49 lab=t4b}
C {lab_pin.sym} 1840 1500 0 1 {name=l50 lab=t5b}
C {lab_pin.sym} 2140 1500 0 1 {name=l51 lab=sb}
C {lab_pin.sym} 2580 1400 0 1 {name=l52 lab=vdd}
C {lab_wire.sym} 2520 1350 0 0 {name=l53 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 2760 1510 0 1 {name=l54 lab=d0}
C {lab_pin.sym} 2400 1300 0 0 {name=l55 lab=t0}
C {lab_pin.sym} 2400 1400 0 0 {name=l56 lab=t1}
C {lab_pin.sym} 3030 1400 0 1 {name=l57 lab=vdd}
C {lab_wire.sym} 2970 1350 0 0 {name=l58 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 3210 1510 0 1 {name=l59 lab=d1}
C {lab_pin.sym} 2850 1300 0 0 {name=l60 lab=t0b}
C {lab_pin.sym} 2850 1400 0 0 {name=l61 lab=t1}
C {lab_pin.sym} 3480 1400 0 1 {name=l62 lab=vdd}
C {lab_wire.sym} 3420 1350 0 0 {name=l63 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 3660 1510 0 1 {name=l64 lab=d2}
C {lab_pin.sym} 3300 1300 0 0 {name=l65 lab=t0}
C {lab_pin.sym} 3300 1400 0 0 {name=l66 lab=t1b}
C {lab_pin.sym} 3930 1400 0 1 {name=l67 lab=vdd}
C {lab_wire.sym} 3870 1350 0 0 {name=l68 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 4110 1510 0 1 {name=l69 lab=d3}
C {lab_pin.sym} 3750 1300 0 0 {name=l70 lab=t0b}
C {lab_pin.sym} 3750 1400 0 0 {name=l71 lab=t1b}
C {lab_pin.sym} 4380 1500 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 4520 1500 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 4250 1500 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 4670 1500 0 1 {name=l75 lab=search}
C {lab_pin.sym} 4460 1600 0 0 {name=l76 lab=d2}
C {lab_pin.sym} 4960 1500 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 5100 1500 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 4830 1500 0 0 {name=l79 lab=search}
C {lab_pin.sym} 5250 1500 0 1 {name=l80 lab=sb}
C {lab_pin.sym} 5040 1600 0 0 {name=l81 lab=d3}
C {lab_pin.sym} 5140 1400 0 1 {name=l82 lab=e1}
C {lab_pin.sym} 5530 1500 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 5670 1500 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 5400 1500 0 0 {name=l85 lab=sb}
C {lab_pin.sym} 5820 1500 0 1 {name=l86 lab=search}
C {lab_pin.sym} 5610 1600 0 0 {name=l87 lab=d1}
C {lab_pin.sym} 6110 1500 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 6250 1500 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 5980 1500 0 0 {name=l90 lab=search}
C {lab_pin.sym} 6400 1500 0 1 {name=l91 lab=sb}
C {lab_pin.sym} 6190 1600 0 0 {name=l92 lab=d2}
C {lab_pin.sym} 6290 1400 0 1 {name=l93 lab=e2}
C {lab_pin.sym} 6680 1500 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 6820 1500 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 6550 1500 0 0 {name=l96 lab=sb}
C {lab_pin.sym} 6970 1500 0 1 {name=l97 lab=search}
C {lab_pin.sym} 6760 1600 0 0 {name=l98 lab=d0}
C {lab_pin.sym} 7260 1500 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 7400 1500 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 7130 1500 0 0 {name=l101 lab=search}
C {lab_pin.sym} 7550 1500 0 1 {name=l102 lab=sb}
C {lab_pin.sym} 7340 1600 0 0 {name=l103 lab=d1}
C {lab_pin.sym} 7440 1400 0 1 {name=l104 lab=e3}
C {lab_pin.sym} 7830 1500 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 7970 1500 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 7700 1500 0 0 {name=l107 lab=sb}
C {lab_pin.sym} 8120 1500 0 1 {name=l108 lab=search}
C {lab_pin.sym} 7910 1600 0 0 {name=l109 lab=d3}
C {lab_pin.sym} 8280 1500 0 0 {name=l110 lab=search}
C {lab_pin.sym} 8450 1400 0 1 {name=l111 lab=e0}
C {lab_pin.sym} 8980 1500 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 9120 1500 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 8850 1500 0 0 {name=l114 lab=search}
C {lab_pin.sym} 9270 1500 0 1 {name=l115 lab=sb}
C {lab_pin.sym} 9060 1600 0 0 {name=l116 lab=d0}
C {lab_pin.sym} 9430 1500 0 0 {name=l117 lab=sb}
C {lab_pin.sym} 9600 1400 0 1 {name=l118 lab=e4}
