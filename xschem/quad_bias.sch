v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference input} 40 -120 0 0 0.5 0.5 {}
T {PMOS mirror} 440 -120 0 0 0.5 0.5 {}
T {Channel outputs} 780 -120 0 0 0.5 0.5 {}
T {Driver references} 1120 -120 0 0 0.5 0.5 {}
T {lifts the cascode gates,
bottom VDS near 0.25 V} 300 340 0 0 0.25 0.25 {}
T {16 um wide for low VGS,
leaves the bottom 0.25 V} 300 510 0 0 0.25 0.25 {}
T {diode, the unit of the
channel bias diode} 300 650 0 0 0.25 0.25 {}
T {32 um wide for low VSG,
keeps ap above 0.4 V} 620 60 0 0 0.25 0.25 {}
T {as MP0} 620 200 0 0 0.25 0.25 {}
T {as R0} 620 340 0 0 0.25 0.25 {}
T {sinks 20 uA for
the PMOS diode} 620 510 0 0 0.25 0.25 {}
T {as MN0} 620 650 0 0 0.25 0.25 {}
T {one 20 uA source
per channel} 960 60 0 0 0.25 0.25 {}
T {cascode holds the source
with the channel diode
anywhere below 0.8 V} 960 200 0 0 0.25 0.25 {}
T {cascode, works down to
0.34 V at the driver pin} 1300 510 0 0 0.25 0.25 {}
T {one 20 uA sink
per driver} 1300 650 0 0 0.25 0.25 {}
N 0 0 880 0 {}
N 0 800 1220 800 {}
N 60 330 220 330 {}
N 220 390 220 500 {}
N 220 560 220 640 {}
N 220 670 220 800 {}
N 120 330 120 460 {}
N 120 460 1180 460 {}
N 180 460 180 530 {}
N 220 420 280 420 {}
N 280 420 280 600 {}
N 180 600 1180 600 {}
N 180 600 180 670 {}
N 540 0 540 80 {}
N 540 110 540 190 {}
N 540 250 540 330 {}
N 540 390 540 500 {}
N 540 560 540 640 {}
N 540 670 540 800 {}
N 540 310 440 310 {}
N 440 310 440 150 {}
N 440 150 840 150 {}
N 500 80 500 150 {}
N 540 420 470 420 {}
N 470 420 470 290 {}
N 470 290 840 290 {}
N 500 220 500 290 {}
N 500 460 500 530 {}
N 500 600 500 670 {}
N 880 0 880 80 {}
N 880 110 880 190 {bus=true}
N 880 250 880 320 {bus=true}
N 880 320 960 320 {bus=true}
N 840 80 840 150 {}
N 840 220 840 290 {}
N 1220 500 1220 420 {bus=true}
N 1220 420 1300 420 {bus=true}
N 1220 560 1220 640 {bus=true}
N 1220 670 1220 800 {}
N 1180 460 1180 530 {}
N 1180 600 1180 670 {}
C {ipin.sym} 60 330 0 0 {name=p1 lab=iref}
C {opin.sym} 1040 290 0 0 {name=p2 lab=ib0}
C {opin.sym} 1040 320 0 0 {name=p3 lab=ib1}
C {opin.sym} 1040 350 0 0 {name=p4 lab=ib2}
C {opin.sym} 1040 380 0 0 {name=p5 lab=ib3}
C {opin.sym} 1380 390 0 0 {name=p6 lab=ref0}
C {opin.sym} 1380 420 0 0 {name=p7 lab=ref1}
C {opin.sym} 1380 450 0 0 {name=p8 lab=ref2}
C {opin.sym} 1380 480 0 0 {name=p9 lab=ref3}
C {iopin.sym} 0 0 0 1 {name=p10 lab=vdda}
C {iopin.sym} 0 800 0 1 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 220 360 0 0 {name=R0 w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 530 0 0 {name=MNC0 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 670 0 0 {name=MN0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 80 0 0 {name=MP0 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MPC0 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 540 360 0 0 {name=R1 w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 530 0 0 {name=MNC1 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 670 0 0 {name=MN1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 80 0 0 {name=MPO[0..3] l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 220 0 0 {name=MPCO[0..3] l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 530 0 0 {name=MNCR[0..3] l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 670 0 0 {name=MNR[0..3] l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 540 530 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 1220 530 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 880 220 0 1 {name=l5 lab=vdda}
C {lab_wire.sym} 220 480 0 0 {name=l6 lab=gn}
C {lab_wire.sym} 220 620 0 0 {name=l7 lab=mid_in}
C {lab_wire.sym} 540 175 0 0 {name=l8 lab=mid_p}
C {lab_wire.sym} 540 270 0 0 {name=l9 lab=bp}
C {lab_wire.sym} 540 440 0 0 {name=l10 lab=ap}
C {lab_wire.sym} 540 620 0 0 {name=l11 lab=mid_sink}
C {lab_wire.sym} 880 175 0 0 {name=l12 lab=mid_out[0..3]}
C {lab_wire.sym} 1220 620 0 0 {name=l13 lab=mid_ref[0..3]}
C {lab_pin.sym} 960 320 0 1 {name=l14 lab=ib[0..3]}
C {lab_pin.sym} 1300 420 0 1 {name=l15 lab=ref[0..3]}
