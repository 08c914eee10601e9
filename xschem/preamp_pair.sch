v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier pair} -200 -260 0 0 0.5 0.5 {}
T {ib diode, 20 uA} 80 40 0 0 0.25 0.25 {}
T {Signal bias} 100 -160 0 0 0.5 0.5 {}
T {Dummy bias} 100 840 0 0 0.5 0.5 {}
T {Signal amplifier} 2420 -160 0 0 0.5 0.5 {}
T {Dummy amplifier} 2420 840 0 0 0.5 0.5 {}
T {filters the diode noise with CB} 160 160 0 0 0.25 0.25 {}
T {vbp to vdd, 4 x 0.6 pF} 380 160 0 0 0.25 0.25 {}
T {20 uA into the replica} 700 230 0 0 0.25 0.25 {}
T {replica of M1 at 2 uA/um} 560 460 0 1 0.25 0.25 {}
T {holds VGS(MR) on RLS, weak inversion} 1080 370 0 0 0.25 0.25 {}
T {VGS/RLS sets the level shift} 910 510 0 1 0.25 0.25 {}
T {leaves MF 0.1 V at slow_cold} 1020 130 0 0 0.25 0.25 {}
T {1.35 pF, filters MLD, MF and RLS} 1240 140 0 0 0.25 0.25 {}
T {RLF with CLS, keeps the vrep kick off MLS} 1000 300 0 0 0.25 0.25 {}
T {about 20 uA for the cascode bias} 1660 410 0 0 0.25 0.25 {}
T {strong inversion, VSG(M3) + 0.25 V} 1660 130 0 0 0.25 0.25 {}
T {cascode gate to vdd, 4 x 0.6 pF} 1980 140 0 0 0.25 0.25 {}
T {RCF with CCP, 0.34 us: the st1 kick through M3 stays slow} 1620 300 0 0 0.25 0.25 {}
T {filters the diode noise with CB} 160 1160 0 0 0.25 0.25 {}
T {vbp to vdd, 4 x 0.6 pF} 380 1160 0 0 0.25 0.25 {}
T {20 uA into the replica} 700 1230 0 0 0.25 0.25 {}
T {replica of M1 at 2 uA/um} 560 1460 0 1 0.25 0.25 {}
T {holds VGS(MR) on RLS, weak inversion} 1080 1370 0 0 0.25 0.25 {}
T {VGS/RLS sets the level shift} 910 1510 0 1 0.25 0.25 {}
T {leaves MF 0.1 V at slow_cold} 1020 1130 0 0 0.25 0.25 {}
T {1.35 pF, filters MLD, MF and RLS} 1240 1140 0 0 0.25 0.25 {}
T {RLF with CLS, keeps the vrep kick off MLS} 1000 1300 0 0 0.25 0.25 {}
T {about 20 uA for the cascode bias} 1660 1410 0 0 0.25 0.25 {}
T {strong inversion, VSG(M3) + 0.25 V} 1660 1130 0 0 0.25 0.25 {}
T {cascode gate to vdd, 4 x 0.6 pF} 1980 1140 0 0 0.25 0.25 {}
T {RCF with CCP, 0.34 us: the st1 kick through M3 stays slow} 1620 1300 0 0 0.25 0.25 {}
T {about 7 uA into the input} 2600 40 0 0 0.25 0.25 {}
T {source, 60 x MB0, long L for low gm} 2940 40 0 0 0.25 0.25 {}
T {PMOS cascode, wide for slow_cold headroom} 2940 160 0 0 0.25 0.25 {}
T {cascode, L for output resistance} 2750 380 0 1 0.25 0.25 {}
T {gm1 24 mS, moderate inversion} 2940 530 0 0 0.25 0.25 {}
T {halves A and B in common centroid} 2940 555 0 0 0.25 0.25 {}
T {booster load, 2.5 x MB0} 3380 320 0 0 0.25 0.25 {}
T {booster, holds n1 at one VGS} 3380 440 0 0 0.25 0.25 {}
T {follower, gm above 4.5 mS} 3820 220 0 0 0.25 0.25 {}
T {sink, 21 x MR from vrep} 3820 380 0 0 0.25 0.25 {}
T {RF 25 kOhm, RF CF = 25 ns} 3130 730 0 0 0.25 0.25 {}
T {CF 1 pF, 1 mV/fC} 3630 730 0 0 0.25 0.25 {}
T {scaled by RF/RF_d, same output level} 2600 1040 0 0 0.25 0.25 {}
T {source, 60 x MB0, long L for low gm} 2940 1040 0 0 0.25 0.25 {}
T {PMOS cascode, wide for slow_cold headroom} 2940 1160 0 0 0.25 0.25 {}
T {cascode, L for output resistance} 2750 1380 0 1 0.25 0.25 {}
T {gm1 24 mS, moderate inversion} 2940 1530 0 0 0.25 0.25 {}
T {halves A and B in common centroid} 2940 1555 0 0 0.25 0.25 {}
T {booster load, 2.5 x MB0} 3380 1320 0 0 0.25 0.25 {}
T {booster, holds n1 at one VGS} 3380 1440 0 0 0.25 0.25 {}
T {follower, gm above 4.5 mS} 3820 1220 0 0 0.25 0.25 {}
T {sink, 21 x MR from vrep} 3820 1380 0 0 0.25 0.25 {}
T {RF_d 70 kOhm, RF_d CF_d = RF CF} 3130 1730 0 0 0.25 0.25 {}
T {CF_d 0.35 pF, beta_d = 1/62 like the signal loop} 3630 1730 0 0 0.25 0.25 {}
T {Cd 20.8 pF, 16 units of 1.3 pF} 2690 1660 0 0 0.25 0.25 {}
N 0 0 0 90 {}
N -40 90 -40 150 {}
N -40 150 0 150 {}
N 0 120 0 150 {}
N 0 150 0 180 {}
N -200 180 0 180 {}
N 140 280 260 280 {}
N 260 280 580 280 {}
N 360 0 360 220 {}
N 620 0 620 280 {}
N 260 280 260 340 {}
N 620 310 620 360 {}
N 620 360 620 390 {}
N 620 360 900 360 {}
N 620 420 620 640 {}
N 940 390 940 420 {}
N 940 420 940 460 {}
N 940 460 940 500 {}
N 660 420 940 420 {}
N 940 560 940 640 {}
N 940 360 1030 360 {}
N 940 0 940 180 {}
N 900 180 900 240 {}
N 900 240 940 240 {}
N 940 210 940 240 {}
N 940 240 940 260 {}
N 940 260 940 330 {}
N 940 260 1040 260 {}
N 1100 260 1360 260 {}
N 1220 0 1220 200 {}
N 940 460 1200 460 {}
N 1200 460 1540 460 {}
N 1580 460 1580 640 {}
N 1200 460 1200 520 {}
N 1580 0 1580 180 {}
N 1540 180 1540 240 {}
N 1540 240 1580 240 {}
N 1580 210 1580 240 {}
N 1580 240 1580 260 {}
N 1580 260 1580 430 {}
N 1580 260 1700 260 {}
N 1760 260 2100 260 {}
N 1960 0 1960 200 {}
N 0 180 0 220 {}
N 0 220 140 220 {}
N 140 1280 260 1280 {}
N 260 1280 580 1280 {}
N 360 1000 360 1220 {}
N 620 1000 620 1280 {}
N 260 1280 260 1340 {}
N 620 1310 620 1360 {}
N 620 1360 620 1390 {}
N 620 1360 900 1360 {}
N 620 1420 620 1640 {}
N 940 1390 940 1420 {}
N 940 1420 940 1460 {}
N 940 1460 940 1500 {}
N 660 1420 940 1420 {}
N 940 1560 940 1640 {}
N 940 1360 1030 1360 {}
N 940 1000 940 1180 {}
N 900 1180 900 1240 {}
N 900 1240 940 1240 {}
N 940 1210 940 1240 {}
N 940 1240 940 1260 {}
N 940 1260 940 1330 {}
N 940 1260 1040 1260 {}
N 1100 1260 1360 1260 {}
N 1220 1000 1220 1200 {}
N 940 1460 1200 1460 {}
N 1200 1460 1540 1460 {}
N 1580 1460 1580 1640 {}
N 1200 1460 1200 1520 {}
N 1580 1000 1580 1180 {}
N 1540 1180 1540 1240 {}
N 1540 1240 1580 1240 {}
N 1580 1210 1580 1240 {}
N 1580 1240 1580 1260 {}
N 1580 1260 1580 1430 {}
N 1580 1260 1700 1260 {}
N 1760 1260 2100 1260 {}
N 1960 1000 1960 1200 {}
N 0 220 0 1220 {}
N 0 1220 140 1220 {}
N -200 0 0 0 {}
N 0 0 360 0 {}
N 360 0 620 0 {}
N 620 0 940 0 {}
N 940 0 1220 0 {}
N 1220 0 1580 0 {}
N 1580 0 1960 0 {}
N 1960 0 2520 0 {}
N 620 640 940 640 {}
N 940 640 1580 640 {}
N 1580 640 1700 640 {}
N 240 1000 360 1000 {}
N 360 1000 620 1000 {}
N 620 1000 940 1000 {}
N 940 1000 1220 1000 {}
N 1220 1000 1580 1000 {}
N 1580 1000 1960 1000 {}
N 1960 1000 2520 1000 {}
N -200 1640 620 1640 {}
N 620 1640 940 1640 {}
N 940 1640 1580 1640 {}
N 2520 0 2520 90 {}
N 2860 0 2860 90 {}
N 2860 120 2860 180 {}
N 2860 210 2950 210 {}
N 2860 240 2860 270 {}
N 2860 270 2860 400 {}
N 2860 460 2860 490 {}
N 2860 490 2860 520 {}
N 2770 430 2860 430 {}
N 2860 550 2860 640 {}
N 3300 340 3300 370 {}
N 3300 400 3300 430 {}
N 3300 430 3300 460 {}
N 2900 430 3300 430 {}
N 2860 490 3260 490 {}
N 3300 490 3300 640 {}
N 2860 270 3700 270 {}
N 3740 0 3740 240 {}
N 3740 270 3830 270 {}
N 3740 300 3740 340 {}
N 3740 340 3740 400 {}
N 3740 430 3740 640 {}
N 3740 340 4040 340 {}
N 4040 340 4120 340 {}
N 4040 340 4040 720 {}
N 3020 720 4040 720 {}
N 2520 120 2520 550 {}
N 2520 550 2520 780 {}
N 2520 780 3520 780 {}
N 2520 550 2820 550 {}
N 2520 0 2860 0 {}
N 2860 0 3740 0 {}
N 2860 640 3300 640 {}
N 3300 640 3740 640 {}
N 3740 640 3860 640 {}
N 2320 550 2520 550 {}
N 2520 1000 2520 1090 {}
N 2860 1000 2860 1090 {}
N 2860 1120 2860 1180 {}
N 2860 1210 2950 1210 {}
N 2860 1240 2860 1270 {}
N 2860 1270 2860 1400 {}
N 2860 1460 2860 1490 {}
N 2860 1490 2860 1520 {}
N 2770 1430 2860 1430 {}
N 2860 1550 2860 1640 {}
N 3300 1340 3300 1370 {}
N 3300 1400 3300 1430 {}
N 3300 1430 3300 1460 {}
N 2900 1430 3300 1430 {}
N 2860 1490 3260 1490 {}
N 3300 1490 3300 1640 {}
N 2860 1270 3700 1270 {}
N 3740 1000 3740 1240 {}
N 3740 1270 3830 1270 {}
N 3740 1300 3740 1340 {}
N 3740 1340 3740 1400 {}
N 3740 1430 3740 1640 {}
N 3740 1340 4040 1340 {}
N 4040 1340 4120 1340 {}
N 4040 1340 4040 1720 {}
N 3020 1720 4040 1720 {}
N 2520 1120 2520 1550 {}
N 2520 1550 2520 1580 {}
N 2520 1580 2520 1780 {}
N 2520 1780 3520 1780 {}
N 2520 1550 2820 1550 {}
N 2520 1000 2860 1000 {}
N 2860 1000 3740 1000 {}
N 2670 1640 2860 1640 {}
N 2860 1640 3300 1640 {}
N 3300 1640 3740 1640 {}
N 3740 1640 3860 1640 {}
N 2520 1580 2670 1580 {}
C {ipin.sym} 2320 550 0 0 {name=p1 lab=in}
C {opin.sym} 4120 340 0 0 {name=p2 lab=out_sig}
C {opin.sym} 4120 1340 0 0 {name=p3 lab=out_dum}
C {iopin.sym} -200 180 0 1 {name=p4 lab=ib}
C {iopin.sym} -200 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 1640 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 90 0 0 {name=MB0 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 140 250 0 0 {name=RBS w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=51.5k}
C {sg13g2_pr/cap_cmim.sym} 360 250 2 0 {name=CBS[3:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 280 0 0 {name=MB1S l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 340 0 0 {name=l1 lab=vbp_sig}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 420 0 1 {name=MRS l=0.18u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 360 0 0 {name=MFS l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 820 360 0 0 {name=l2 sig_type=std_logic lab=rep_sig}
C {sg13g2_pr/rppd.sym} 940 530 0 0 {name=RLSS w=1e-6 l=215e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=55.6k}
C {lab_pin.sym} 1030 360 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 180 0 0 {name=MLDS l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1070 260 1 0 {name=RLFS w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=51.5k}
C {lab_wire.sym} 990 260 0 0 {name=l42 sig_type=std_logic lab=vlsd_sig}
C {sg13g2_pr/cap_cmim.sym} 1220 230 2 0 {name=CLSS model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 260 0 1 {name=l4 lab=vls_sig}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 460 0 0 {name=MCBS l=0.18u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 520 0 0 {name=l5 lab=vrep_sig}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 180 0 0 {name=MCDS l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1730 260 1 0 {name=RCFS w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=51.5k}
C {lab_wire.sym} 1650 260 0 0 {name=l40 sig_type=std_logic lab=vcpd_sig}
C {sg13g2_pr/cap_cmim.sym} 1960 230 2 0 {name=CCPS[3:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 260 0 1 {name=l6 lab=vcp_sig}
C {sg13g2_pr/rppd.sym} 140 1250 0 0 {name=RBD w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=51.5k}
C {sg13g2_pr/cap_cmim.sym} 360 1250 2 0 {name=CBD[3:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1280 0 0 {name=MB1D l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1340 0 0 {name=l7 lab=vbp_dum}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1420 0 1 {name=MRD l=0.18u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1360 0 0 {name=MFD l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 820 1360 0 0 {name=l8 sig_type=std_logic lab=rep_dum}
C {sg13g2_pr/rppd.sym} 940 1530 0 0 {name=RLSD w=1e-6 l=215e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=55.6k}
C {lab_pin.sym} 1030 1360 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1180 0 0 {name=MLDD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1070 1260 1 0 {name=RLFD w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=51.5k}
C {lab_wire.sym} 990 1260 0 0 {name=l43 sig_type=std_logic lab=vlsd_dum}
C {sg13g2_pr/cap_cmim.sym} 1220 1230 2 0 {name=CLSD model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1260 0 1 {name=l10 lab=vls_dum}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1460 0 0 {name=MCBD l=0.18u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1520 0 0 {name=l11 lab=vrep_dum}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1180 0 0 {name=MCDD l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1730 1260 1 0 {name=RCFD w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=51.5k}
C {lab_wire.sym} 1650 1260 0 0 {name=l41 sig_type=std_logic lab=vcpd_dum}
C {sg13g2_pr/cap_cmim.sym} 1960 1230 2 0 {name=CCPD[3:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1260 0 1 {name=l12 lab=vcp_dum}
C {lab_pin.sym} 1700 640 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 240 1000 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 90 0 0 {name=MLSS l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 90 0 0 {name=l15 lab=vls_sig}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 90 0 0 {name=M4AS,M4BS l=1u w=1200u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 210 0 0 {name=M3AS,M3BS l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 430 0 1 {name=M2AS,M2BS l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 550 0 0 {name=M1AS,M1BS l=0.18u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 90 0 0 {name=l16 lab=vbp_sig}
C {lab_wire.sym} 2860 150 0 0 {name=l17 sig_type=std_logic lab=p1_sig}
C {lab_pin.sym} 2820 210 0 0 {name=l18 lab=vcp_sig}
C {lab_pin.sym} 2950 210 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2770 430 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 370 0 0 {name=MGLS l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 490 0 0 {name=MGS l=0.18u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 340 3 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 370 0 0 {name=l22 lab=vbp_sig}
C {lab_wire.sym} 3030 430 0 0 {name=l23 sig_type=std_logic lab=g2_sig}
C {lab_wire.sym} 2990 490 0 0 {name=l24 sig_type=std_logic lab=n1_sig}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 270 0 0 {name=M5S l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 430 0 0 {name=M6S l=0.18u w=210u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2990 270 0 0 {name=l25 sig_type=std_logic lab=st1_sig}
C {lab_pin.sym} 3830 270 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 3700 430 0 0 {name=l27 lab=vrep_sig}
C {sg13g2_pr/rppd.sym} 3020 750 0 0 {name=RFS w=1e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=24.6k}
C {sg13g2_pr/cap_cmim.sym} 3520 750 0 0 {name=CFS model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3860 640 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1090 0 0 {name=MLSD l=1u w=2.66u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1090 0 0 {name=l29 lab=vls_dum}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 1090 0 0 {name=M4AD,M4BD l=1u w=1200u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 1210 0 0 {name=M3AD,M3BD l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1430 0 1 {name=M2AD,M2BD l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 1550 0 0 {name=M1AD,M1BD l=0.18u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1090 0 0 {name=l30 lab=vbp_dum}
C {lab_wire.sym} 2860 1150 0 0 {name=l31 sig_type=std_logic lab=p1_dum}
C {lab_pin.sym} 2820 1210 0 0 {name=l32 lab=vcp_dum}
C {lab_pin.sym} 2950 1210 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2770 1430 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 1370 0 0 {name=MGLD l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1490 0 0 {name=MGD l=0.18u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 1340 3 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 1370 0 0 {name=l36 lab=vbp_dum}
C {lab_wire.sym} 3030 1430 0 0 {name=l37 sig_type=std_logic lab=g2_dum}
C {lab_wire.sym} 2990 1490 0 0 {name=l38 sig_type=std_logic lab=n1_dum}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 1270 0 0 {name=M5D l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 1430 0 0 {name=M6D l=0.18u w=210u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2990 1270 0 0 {name=l39 sig_type=std_logic lab=st1_dum}
C {lab_pin.sym} 3830 1270 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 3700 1430 0 0 {name=l41 lab=vrep_dum}
C {sg13g2_pr/rppd.sym} 3020 1750 0 0 {name=RFD w=1e-6 l=271e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=70.1k}
C {sg13g2_pr/cap_cmim.sym} 3520 1750 0 0 {name=CFD model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3860 1640 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2670 1610 0 0 {name=CD[15:0] model=cap_cmim w=29.375e-6 l=29.375e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2520 1350 0 0 {name=l43 sig_type=std_logic lab=in_dum}
