v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference and amplifier bias} 40 -140 0 0 0.5 0.5 {}
T {Common-mode replica and amplifier} 700 -140 0 0 0.5 0.5 {}
T {Predriver} 2150 -140 0 0 0.5 0.5 {}
T {Bridge} 3100 -140 0 0 0.5 0.5 {}
T {reference diode, one unit
20 uA, Vsg near 0.66 V} 120 290 0 0 0.25 0.25 {}
T {half unit,
10 uA} 470 200 0 0 0.25 0.25 {}
T {tail bias diode} 470 1080 0 0 0.25 0.25 {}
T {twelve equal units, vref = vddo/12
as a ratio, so the rppd spread
drops out, about 10 uA} 600 440 0 0 0.25 0.25 {}
T {10 uA} 990 190 0 0 0.25 0.25 {}
T {level shift to the
NMOS pair, wide
for a low VSG} 990 430 0 0 0.25 0.25 {}
T {wide loads in weak inversion
stay saturated with vgl
up to vddo - 0.2 V} 1460 380 0 0 0.25 0.25 {}
T {weak inversion
pair, 5 uA each} 1480 860 0 0 0.25 0.25 {}
T {10 uA tail} 1380 1000 0 0 0.25 0.25 {}
T {10.8 pF, holds vgl while
the low gates charge} 1630 640 0 0 0.25 0.25 {}
T {10 uA} 1790 190 0 0 0.25 0.25 {}
T {as MF2} 1600 860 0 0 0.25 0.25 {}
T {five units,
100 uA} 1990 190 0 0 0.25 0.25 {}
T {one low-switch unit,
1/20 of the bridge} 1990 1030 0 0 0.25 0.25 {}
T {2.6 kOhm with no DC,
where the loop bench
breaks the loop} 1700 1170 0 0 0.25 0.25 {}
T {squares the
tot edges} 2180 700 0 0 0.25 0.25 {}
T {v = in} 2540 240 0 0 0.25 0.25 {}
T {always on, matches
the delay of MI1
so u = !in aligns} 2470 840 0 0 0.25 0.25 {}
T {strong pull-up and weak pull-down,
so each switch turns on before
its partner turns off and the
2 mA source never stops} 2860 60 0 0 0.25 0.25 {}
T {low gates swing to vgl} 2860 340 0 0 0.25 0.25 {}
T {100 units,
2 mA} 3340 130 0 0 0.25 0.25 {}
T {64 um, keeps top
below 0.6 V at
slow_cold} 3460 330 0 0 0.25 0.25 {}
T {64 um as 20 replica units,
50 Ohm with vgl
near 0.7 V} 3460 640 0 0 0.25 0.25 {}
N 0 0 3320 0 {}
N 0 1300 3420 1300 {}
N 220 0 220 150 {}
N 180 150 180 80 {}
N 220 180 220 230 {}
N 60 230 220 230 {}
N 60 230 60 80 {}
N 60 80 1930 80 {}
N 440 0 440 150 {}
N 400 150 400 80 {}
N 440 180 440 970 {}
N 440 1000 440 1300 {}
N 400 1000 400 940 {}
N 400 940 440 940 {}
N 440 940 1310 940 {}
N 1310 940 1310 950 {}
N 970 0 970 150 {}
N 930 150 930 80 {}
N 970 180 970 400 {}
N 930 400 880 400 {}
N 970 430 970 500 {}
N 970 300 1150 300 {}
N 1150 300 1150 800 {}
N 1150 800 1230 800 {}
N 1270 0 1270 450 {}
N 1430 0 1430 450 {}
N 1310 450 1390 450 {}
N 1350 450 1350 510 {}
N 1350 510 1430 510 {}
N 1270 480 1270 770 {}
N 1430 480 1430 770 {}
N 1270 830 1270 880 {}
N 1270 880 1430 880 {}
N 1430 880 1430 830 {}
N 1350 880 1350 920 {}
N 1350 950 1350 1300 {}
N 1270 650 1600 650 {}
N 1770 0 1770 150 {}
N 1730 150 1730 80 {}
N 1770 180 1770 830 {}
N 1470 800 1770 800 {}
N 1970 0 1970 150 {}
N 1930 150 1930 80 {}
N 1970 180 1970 970 {}
N 1730 830 1730 920 {}
N 1730 920 1970 920 {}
N 1970 1000 1970 1300 {}
N 1930 1000 1880 1000 {}
N 1880 1000 1880 1030 {}
N 1880 1090 1880 1150 {}
N 2320 470 2320 500 {}
N 2320 640 2320 670 {}
N 2280 500 2280 640 {}
N 2320 530 2320 610 {}
N 2150 570 2280 570 {}
N 2520 320 2520 350 {}
N 2520 490 2520 520 {}
N 2480 350 2480 490 {}
N 2520 380 2520 460 {}
N 2320 570 2420 570 {}
N 2420 420 2420 640 {}
N 2420 420 2480 420 {}
N 2420 640 2600 640 {}
N 2520 640 2520 670 {}
N 2600 640 2600 670 {}
N 2520 730 2520 760 {}
N 2520 760 2600 760 {}
N 2600 760 2600 730 {}
N 2600 760 2780 760 {}
N 2520 420 2780 420 {}
N 2820 90 2820 120 {}
N 2820 260 2820 290 {}
N 2780 120 2780 260 {}
N 2820 150 2820 230 {}
N 2820 370 2820 400 {}
N 2820 540 2820 570 {}
N 2780 400 2780 540 {}
N 2820 430 2820 510 {}
N 2820 670 2820 700 {}
N 2820 840 2820 870 {}
N 2780 700 2780 840 {}
N 2820 730 2820 810 {}
N 2820 950 2820 980 {}
N 2820 1120 2820 1150 {}
N 2780 980 2780 1120 {}
N 2820 1010 2820 1090 {}
N 2780 260 2780 400 {}
N 2780 840 2780 980 {}
N 2820 190 2880 190 {}
N 2820 470 2880 470 {}
N 2820 770 2880 770 {}
N 2820 1050 2880 1050 {}
N 3300 0 3300 150 {}
N 3300 180 3300 300 {}
N 3200 300 3400 300 {}
N 3200 300 3200 370 {}
N 3400 300 3400 370 {}
N 3200 430 3200 570 {}
N 3400 430 3400 570 {}
N 3110 500 3200 500 {}
N 3400 500 3490 500 {}
N 3200 600 3200 1300 {}
N 3400 600 3400 1300 {}
C {ipin.sym} 2150 570 0 0 {name=p1 lab=in}
C {ipin.sym} 60 230 0 0 {name=p2 lab=ref}
C {opin.sym} 3110 500 0 1 {name=p3 lab=outp}
C {opin.sym} 3490 500 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 0 0 1 {name=p5 lab=vddo}
C {iopin.sym} 0 1300 0 1 {name=p6 lab=vsso}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MD l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 150 0 0 {name=MB l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MBN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 600 0 0 {name=RD[0..11] w=0.5e-6 l=20e-6 model=rppd body=vsso spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 150 0 0 {name=MFR l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 400 0 0 {name=MF2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 450 0 1 {name=M4 l=2u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1410 450 0 0 {name=M3 l=2u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 800 0 0 {name=M2 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 800 0 1 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 950 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 680 0 0 {name=CL model=cap_cmim w=30e-6 l=30e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 150 0 0 {name=MFS l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 830 0 0 {name=MF1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 150 0 0 {name=MR l=1u w=5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1000 0 0 {name=MRE l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1880 1060 0 0 {name=RG w=0.5e-6 l=5e-6 model=rppd body=vsso spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 500 0 0 {name=MI0P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 640 0 0 {name=MI0N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 350 0 0 {name=MI1P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 490 0 0 {name=MI1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 700 0 0 {name=MTGP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 700 0 1 {name=MTGN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 120 0 0 {name=MHNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 260 0 0 {name=MHNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MLPP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 540 0 0 {name=MLPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=MHPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 840 0 0 {name=MHPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 980 0 0 {name=MLNP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1120 0 0 {name=MLNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 150 0 0 {name=MS l=1u w=5u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 400 0 0 {name=MHP l=0.13u w=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 400 0 1 {name=MHN l=0.13u w=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 600 0 0 {name=MLP l=0.13u w=3.2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 600 0 1 {name=MLN l=0.13u w=3.2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 800 940 0 0 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 760 570 0 0 {name=l2 sig_type=std_logic lab=vddo,div[1..10],vref}
C {lab_pin.sym} 760 630 0 0 {name=l3 sig_type=std_logic lab=div[1..10],vref,vsso}
C {lab_pin.sym} 880 400 0 0 {name=l4 sig_type=std_logic lab=vref}
C {lab_pin.sym} 970 500 0 0 {name=l5 sig_type=std_logic lab=vsso}
C {lab_wire.sym} 1060 300 0 0 {name=l6 sig_type=std_logic lab=ls_ref}
C {lab_pin.sym} 1270 800 0 0 {name=l7 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 1430 800 0 1 {name=l8 sig_type=std_logic lab=vsso}
C {lab_wire.sym} 1300 880 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1430 600 0 0 {name=l10 sig_type=std_logic lab=ad}
C {lab_wire.sym} 1530 650 0 0 {name=l11 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 1600 710 0 0 {name=l12 sig_type=std_logic lab=vsso}
C {lab_wire.sym} 1620 800 0 0 {name=l13 sig_type=std_logic lab=ls_sense}
C {lab_pin.sym} 1770 860 0 0 {name=l14 sig_type=std_logic lab=vsso}
C {lab_wire.sym} 1850 920 0 0 {name=l15 sig_type=std_logic lab=sense}
C {lab_wire.sym} 1905 1000 0 0 {name=l16 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 1880 1150 0 0 {name=l17 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 2320 470 0 0 {name=l18 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 2320 670 0 0 {name=l19 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 2520 320 0 0 {name=l20 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 2520 520 0 0 {name=l21 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 2480 700 0 1 {name=l22 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 2520 700 0 0 {name=l23 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 2640 700 0 0 {name=l24 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 2600 700 0 1 {name=l25 sig_type=std_logic lab=vsso}
C {lab_wire.sym} 2380 570 0 0 {name=l26 sig_type=std_logic lab=w}
C {lab_wire.sym} 2700 420 0 0 {name=l27 sig_type=std_logic lab=v}
C {lab_wire.sym} 2700 760 0 0 {name=l28 sig_type=std_logic lab=u}
C {lab_pin.sym} 2820 90 0 0 {name=l29 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 2820 290 0 0 {name=l30 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 2820 370 0 0 {name=l31 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 2820 570 0 0 {name=l32 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 2820 670 0 0 {name=l33 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 2820 870 0 0 {name=l34 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 2820 950 0 0 {name=l35 sig_type=std_logic lab=vgl}
C {lab_pin.sym} 2820 1150 0 0 {name=l36 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 2880 190 0 0 {name=l37 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2880 470 0 0 {name=l38 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2880 770 0 0 {name=l39 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2880 1050 0 0 {name=l40 sig_type=std_logic lab=ln}
C {lab_pin.sym} 3260 150 0 1 {name=l41 sig_type=std_logic lab=ref}
C {lab_wire.sym} 3350 300 0 0 {name=l42 sig_type=std_logic lab=top}
C {lab_pin.sym} 3200 400 0 1 {name=l43 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 3400 400 0 0 {name=l44 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 3160 400 0 1 {name=l45 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3440 400 0 0 {name=l46 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3160 600 0 1 {name=l47 sig_type=std_logic lab=lp}
C {lab_pin.sym} 3440 600 0 0 {name=l48 sig_type=std_logic lab=ln}
