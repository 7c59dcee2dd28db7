v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference} -1100 -560 0 0 0.6 0.6 {}
T {Core} -440 -470 0 0 0.35 0.35 {}
T {Cascode bias} -30 -470 0 0 0.35 0.35 {}
T {Start-up} 280 -470 0 0 0.35 0.35 {}
T {Outputs} 1150 -470 0 0 0.35 0.35 {}
T {Enable and power-down clamps} -1100 640 0 0 0.35 0.35 {}
T {Mirror and cascode nodes are pulled to vdd to turn off both devices of every stack.} -700 680 0 0 0.2 0.2 {}
T {core mirror,
1 uA units} -70 -375 0 0 0.2 0.2 {}
T {core cascodes} -70 -245 0 0 0.2 0.2 {}
T {degenerated side,
eight units} -560 30 0 0 0.2 0.2 {}
T {41.6 kOhm in
four equal
segments} -360 170 0 0 0.2 0.2 {}
T {core diode,
weak inversion} -170 145 0 0 0.2 0.2 {}
T {cascode bias diode,
dense so the mirror
keeps 0.4 V} 130 -375 0 0 0.2 0.2 {}
T {cascode bias
sink, about
0.4 uA} 50 145 0 0 0.2 0.2 {}
T {pull-up,
under 1 uA} 410 -375 0 0 0.2 0.2 {}
T {sense, copies
the core} 330 145 0 0 0.2 0.2 {}
T {kicks on the core diode,
mirror and cascode gates} 500 -60 0 0 0.2 0.2 {}
T {five units,
long for
matching} 1180 -140 0 0 0.2 0.2 {}
N -1100 -400 -400 -400 {lab=vdd}
N -400 -400 -300 -400 {lab=vdd}
N -300 -400 -180 -400 {lab=vdd}
N -180 -400 -80 -400 {lab=vdd}
N -80 -400 40 -400 {lab=vdd}
N 40 -400 120 -400 {lab=vdd}
N 120 -400 320 -400 {lab=vdd}
N 320 -400 400 -400 {lab=vdd}
N 400 -400 940 -400 {lab=vdd}
N 940 -400 1170 -400 {lab=vdd}
N 1170 -400 1260 -400 {lab=vdd}
N 1260 -400 1370 -400 {lab=vdd}
N 1370 -400 1460 -400 {lab=vdd}
N 1460 -400 1570 -400 {lab=vdd}
N 1570 -400 1660 -400 {lab=vdd}
N 1660 -400 1770 -400 {lab=vdd}
N 1770 -400 1860 -400 {lab=vdd}
N 1860 -400 1970 -400 {lab=vdd}
N 1970 -400 2060 -400 {lab=vdd}
N -1100 560 -400 560 {lab=vss}
N -400 560 -180 560 {lab=vss}
N -180 560 -80 560 {lab=vss}
N -80 560 40 560 {lab=vss}
N 40 560 140 560 {lab=vss}
N 140 560 320 560 {lab=vss}
N 320 560 420 560 {lab=vss}
N 420 560 540 560 {lab=vss}
N 540 560 640 560 {lab=vss}
N 640 560 740 560 {lab=vss}
N 740 560 840 560 {lab=vss}
N 840 560 1040 560 {lab=vss}
N -400 -360 -400 -400 {lab=vdd}
N -400 -330 -300 -330 {lab=vdd}
N -300 -330 -300 -400 {lab=vdd}
N -400 -300 -400 -230 {lab=xb}
N -400 -200 -300 -200 {lab=vdd}
N -300 -200 -300 -330 {lab=vdd}
N -400 -170 -400 70 {lab=pb}
N -180 -360 -180 -400 {lab=vdd}
N -180 -330 -80 -330 {lab=vdd}
N -80 -330 -80 -400 {lab=vdd}
N -180 -300 -180 -230 {lab=xa}
N -180 -200 -80 -200 {lab=vdd}
N -80 -200 -80 -330 {lab=vdd}
N -180 -170 -180 50 {lab=nb}
N -180 50 -180 70 {lab=nb}
N -400 100 -520 100 {lab=vss}
N -360 100 -300 100 {lab=nb}
N -300 100 -220 100 {lab=nb}
N -180 50 -300 50 {lab=nb}
N -300 50 -300 100 {lab=nb}
N -400 130 -400 160 {lab=ns}
N -400 220 -400 260 {lab=rs1}
N -400 320 -400 360 {lab=rs2}
N -400 420 -400 460 {lab=rs3}
N -400 520 -400 560 {lab=vss}
N -180 130 -180 560 {lab=vss}
N -180 100 -80 100 {lab=vss}
N -80 100 -80 560 {lab=vss}
N 40 -360 40 -400 {lab=vdd}
N 40 -330 120 -330 {lab=vdd}
N 120 -330 120 -400 {lab=vdd}
N 40 -300 40 -280 {lab=pc}
N 40 -280 40 70 {lab=pc}
N 40 -280 -20 -280 {lab=pc}
N -20 -280 -20 -330 {lab=pc}
N -20 -330 0 -330 {lab=pc}
N 40 130 40 560 {lab=vss}
N 40 100 140 100 {lab=vss}
N 140 100 140 560 {lab=vss}
N 320 -360 320 -400 {lab=vdd}
N 320 -330 400 -330 {lab=vdd}
N 400 -330 400 -400 {lab=vdd}
N 320 -300 320 0 {lab=su}
N 320 0 320 70 {lab=su}
N 320 130 320 560 {lab=vss}
N 320 100 420 100 {lab=vss}
N 420 100 420 560 {lab=vss}
N 320 0 480 0 {lab=su}
N 480 0 680 0 {lab=su}
N 680 0 880 0 {lab=su}
N 480 0 480 100 {lab=su}
N 480 100 500 100 {lab=su}
N 540 70 540 50 {lab=pc}
N 540 130 540 560 {lab=vss}
N 540 100 640 100 {lab=vss}
N 640 100 640 560 {lab=vss}
N 680 0 680 100 {lab=su}
N 680 100 700 100 {lab=su}
N 740 70 740 50 {lab=pb}
N 740 130 740 560 {lab=vss}
N 740 100 840 100 {lab=vss}
N 840 100 840 560 {lab=vss}
N 880 0 880 100 {lab=su}
N 880 100 900 100 {lab=su}
N 940 70 940 -400 {lab=vdd}
N 940 130 940 150 {lab=nb}
N 940 100 1040 100 {lab=vss}
N 1040 100 1040 560 {lab=vss}
N 1170 -360 1170 -400 {lab=vdd}
N 1170 -330 1260 -330 {lab=vdd}
N 1260 -330 1260 -400 {lab=vdd}
N 1170 -300 1170 -230 {lab=xo1}
N 1170 -200 1260 -200 {lab=vdd}
N 1260 -200 1260 -330 {lab=vdd}
N 1170 -170 1170 200 {lab=ib_lin}
N 1170 200 2150 200 {lab=ib_lin}
N 1370 -360 1370 -400 {lab=vdd}
N 1370 -330 1460 -330 {lab=vdd}
N 1460 -330 1460 -400 {lab=vdd}
N 1370 -300 1370 -230 {lab=xo2}
N 1370 -200 1460 -200 {lab=vdd}
N 1460 -200 1460 -330 {lab=vdd}
N 1370 -170 1370 160 {lab=ib_conv}
N 1370 160 2150 160 {lab=ib_conv}
N 1570 -360 1570 -400 {lab=vdd}
N 1570 -330 1660 -330 {lab=vdd}
N 1660 -330 1660 -400 {lab=vdd}
N 1570 -300 1570 -230 {lab=xo3}
N 1570 -200 1660 -200 {lab=vdd}
N 1660 -200 1660 -330 {lab=vdd}
N 1570 -170 1570 120 {lab=ib_mir}
N 1570 120 2150 120 {lab=ib_mir}
N 1770 -360 1770 -400 {lab=vdd}
N 1770 -330 1860 -330 {lab=vdd}
N 1860 -330 1860 -400 {lab=vdd}
N 1770 -300 1770 -230 {lab=xo4}
N 1770 -200 1860 -200 {lab=vdd}
N 1860 -200 1860 -330 {lab=vdd}
N 1770 -170 1770 80 {lab=ib_cmph}
N 1770 80 2150 80 {lab=ib_cmph}
N 1970 -360 1970 -400 {lab=vdd}
N 1970 -330 2060 -330 {lab=vdd}
N 2060 -330 2060 -400 {lab=vdd}
N 1970 -300 1970 -230 {lab=xo5}
N 1970 -200 2060 -200 {lab=vdd}
N 2060 -200 2060 -330 {lab=vdd}
N 1970 -170 1970 40 {lab=ib_cmpl}
N 1970 40 2150 40 {lab=ib_cmpl}
N -700 720 -580 720 {lab=vdd}
N -580 720 -520 720 {lab=vdd}
N -520 720 -380 720 {lab=vdd}
N -380 720 -320 720 {lab=vdd}
N -320 720 -180 720 {lab=vdd}
N -180 720 -120 720 {lab=vdd}
N -120 720 20 720 {lab=vdd}
N 20 720 80 720 {lab=vdd}
N 80 720 220 720 {lab=vdd}
N 220 720 280 720 {lab=vdd}
N 280 720 420 720 {lab=vdd}
N 420 720 480 720 {lab=vdd}
N 480 720 620 720 {lab=vdd}
N 620 720 680 720 {lab=vdd}
N 680 720 820 720 {lab=vdd}
N 820 720 880 720 {lab=vdd}
N 880 720 1020 720 {lab=vdd}
N 1020 720 1080 720 {lab=vdd}
N 1080 720 1220 720 {lab=vdd}
N 1220 720 1280 720 {lab=vdd}
N 1100 1060 1220 1060 {lab=vss}
N 1220 1060 1320 1060 {lab=vss}
N 1320 1060 1420 1060 {lab=vss}
N 1420 1060 1520 1060 {lab=vss}
N 1520 1060 1620 1060 {lab=vss}
N 1620 1060 1720 1060 {lab=vss}
N -800 880 -640 880 {lab=en_h}
N -640 880 -440 880 {lab=en_h}
N -440 880 -240 880 {lab=en_h}
N -240 880 -40 880 {lab=en_h}
N -40 880 160 880 {lab=en_h}
N 160 880 360 880 {lab=en_h}
N 360 880 560 880 {lab=en_h}
N 560 880 760 880 {lab=en_h}
N 760 880 960 880 {lab=en_h}
N 960 880 1180 880 {lab=en_h}
N -640 880 -640 800 {lab=en_h}
N -640 800 -620 800 {lab=en_h}
N -580 770 -580 720 {lab=vdd}
N -580 800 -520 800 {lab=vdd}
N -520 800 -520 720 {lab=vdd}
N -580 830 -580 850 {lab=pb}
N -440 880 -440 800 {lab=en_h}
N -440 800 -420 800 {lab=en_h}
N -380 770 -380 720 {lab=vdd}
N -380 800 -320 800 {lab=vdd}
N -320 800 -320 720 {lab=vdd}
N -380 830 -380 850 {lab=pc}
N -240 880 -240 800 {lab=en_h}
N -240 800 -220 800 {lab=en_h}
N -180 770 -180 720 {lab=vdd}
N -180 800 -120 800 {lab=vdd}
N -120 800 -120 720 {lab=vdd}
N -180 830 -180 850 {lab=xa}
N -40 880 -40 800 {lab=en_h}
N -40 800 -20 800 {lab=en_h}
N 20 770 20 720 {lab=vdd}
N 20 800 80 800 {lab=vdd}
N 80 800 80 720 {lab=vdd}
N 20 830 20 850 {lab=xb}
N 160 880 160 800 {lab=en_h}
N 160 800 180 800 {lab=en_h}
N 220 770 220 720 {lab=vdd}
N 220 800 280 800 {lab=vdd}
N 280 800 280 720 {lab=vdd}
N 220 830 220 850 {lab=xo1}
N 360 880 360 800 {lab=en_h}
N 360 800 380 800 {lab=en_h}
N 420 770 420 720 {lab=vdd}
N 420 800 480 800 {lab=vdd}
N 480 800 480 720 {lab=vdd}
N 420 830 420 850 {lab=xo2}
N 560 880 560 800 {lab=en_h}
N 560 800 580 800 {lab=en_h}
N 620 770 620 720 {lab=vdd}
N 620 800 680 800 {lab=vdd}
N 680 800 680 720 {lab=vdd}
N 620 830 620 850 {lab=xo3}
N 760 880 760 800 {lab=en_h}
N 760 800 780 800 {lab=en_h}
N 820 770 820 720 {lab=vdd}
N 820 800 880 800 {lab=vdd}
N 880 800 880 720 {lab=vdd}
N 820 830 820 850 {lab=xo4}
N 960 880 960 800 {lab=en_h}
N 960 800 980 800 {lab=en_h}
N 1020 770 1020 720 {lab=vdd}
N 1020 800 1080 800 {lab=vdd}
N 1080 800 1080 720 {lab=vdd}
N 1020 830 1020 850 {lab=xo5}
N 1180 800 1180 880 {lab=en_h}
N 1180 880 1180 950 {lab=en_h}
N 1220 770 1220 720 {lab=vdd}
N 1220 800 1280 800 {lab=vdd}
N 1280 800 1280 720 {lab=vdd}
N 1220 830 1220 880 {lab=en_b}
N 1220 880 1220 920 {lab=en_b}
N 1220 980 1220 1060 {lab=vss}
N 1220 950 1320 950 {lab=vss}
N 1320 950 1320 1060 {lab=vss}
N 1220 880 1360 880 {lab=en_b}
N 1360 880 1560 880 {lab=en_b}
N 1360 880 1360 950 {lab=en_b}
N 1360 950 1380 950 {lab=en_b}
N 1420 920 1420 900 {lab=nb}
N 1420 980 1420 1060 {lab=vss}
N 1420 950 1520 950 {lab=vss}
N 1520 950 1520 1060 {lab=vss}
N 1560 880 1560 950 {lab=en_b}
N 1560 950 1580 950 {lab=en_b}
N 1620 920 1620 900 {lab=su}
N 1620 980 1620 1060 {lab=vss}
N 1620 950 1720 950 {lab=vss}
N 1720 950 1720 1060 {lab=vss}
C {ipin.sym} -800 880 0 0 {name=p1 lab=en_h}
C {opin.sym} 2150 200 0 0 {name=p2 lab=ib_lin}
C {opin.sym} 2150 160 0 0 {name=p3 lab=ib_conv}
C {opin.sym} 2150 120 0 0 {name=p4 lab=ib_mir}
C {opin.sym} 2150 80 0 0 {name=p5 lab=ib_cmph}
C {opin.sym} 2150 40 0 0 {name=p6 lab=ib_cmpl}
C {iopin.sym} -1100 -400 0 1 {name=p7 lab=vdd}
C {iopin.sym} -1100 560 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 950 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=M3 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 100 0 1 {name=M4 l=4u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -330 0 0 {name=M5 l=8u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -330 0 0 {name=M6 l=8u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -200 0 0 {name=M8 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -330 0 0 {name=M9 l=8u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -200 0 0 {name=M10 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -330 0 0 {name=M11 l=8u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -200 0 0 {name=M12 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -330 0 0 {name=M13 l=8u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -200 0 0 {name=M14 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -330 0 0 {name=M15 l=8u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -200 0 0 {name=M16 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -330 0 0 {name=M17 l=8u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -200 0 0 {name=M18 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -330 0 0 {name=M19 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 100 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -330 0 0 {name=M21 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M22 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 100 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 100 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 950 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 950 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 800 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 800 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 800 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -400 190 0 1 {name=R1 w=1u l=40u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} -400 290 0 1 {name=R2 w=1u l=40u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} -400 390 0 1 {name=R3 w=1u l=40u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} -400 490 0 1 {name=R4 w=1u l=40u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} -440 -330 0 0 {name=l1 sig_type=std_logic lab=pb}
C {lab_wire.sym} -400 -265 0 1 {name=l2 sig_type=std_logic lab=xb}
C {lab_pin.sym} -440 -200 0 0 {name=l3 sig_type=std_logic lab=pc}
C {lab_wire.sym} -400 -50 0 1 {name=l4 sig_type=std_logic lab=pb}
C {lab_pin.sym} -220 -330 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_wire.sym} -180 -265 0 1 {name=l6 sig_type=std_logic lab=xa}
C {lab_pin.sym} -220 -200 0 0 {name=l7 sig_type=std_logic lab=pc}
C {lab_wire.sym} -180 -50 0 1 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} -520 100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} -400 145 0 1 {name=l10 sig_type=std_logic lab=ns}
C {lab_wire.sym} -400 250 0 1 {name=l11 sig_type=std_logic lab=rs1}
C {lab_wire.sym} -400 350 0 1 {name=l12 sig_type=std_logic lab=rs2}
C {lab_wire.sym} -400 450 0 1 {name=l13 sig_type=std_logic lab=rs3}
C {lab_wire.sym} 40 -100 0 1 {name=l14 sig_type=std_logic lab=pc}
C {lab_pin.sym} 0 100 0 0 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 -330 0 0 {name=l16 sig_type=std_logic lab=en_b}
C {lab_wire.sym} 320 -150 0 1 {name=l17 sig_type=std_logic lab=su}
C {lab_pin.sym} 280 100 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 50 0 1 {name=l19 sig_type=std_logic lab=pc}
C {lab_pin.sym} 740 50 0 1 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 940 150 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1130 -330 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1170 -265 0 1 {name=l23 sig_type=std_logic lab=xo1}
C {lab_pin.sym} 1130 -200 0 0 {name=l24 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1330 -330 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1370 -265 0 1 {name=l26 sig_type=std_logic lab=xo2}
C {lab_pin.sym} 1330 -200 0 0 {name=l27 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1530 -330 0 0 {name=l28 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1570 -265 0 1 {name=l29 sig_type=std_logic lab=xo3}
C {lab_pin.sym} 1530 -200 0 0 {name=l30 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1730 -330 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1770 -265 0 1 {name=l32 sig_type=std_logic lab=xo4}
C {lab_pin.sym} 1730 -200 0 0 {name=l33 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1930 -330 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1970 -265 0 1 {name=l35 sig_type=std_logic lab=xo5}
C {lab_pin.sym} 1930 -200 0 0 {name=l36 sig_type=std_logic lab=pc}
C {lab_pin.sym} -700 720 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1060 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 850 0 1 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} -380 850 0 1 {name=l40 sig_type=std_logic lab=pc}
C {lab_pin.sym} -180 850 0 1 {name=l41 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 850 0 1 {name=l42 sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 850 0 1 {name=l43 sig_type=std_logic lab=xo1}
C {lab_pin.sym} 420 850 0 1 {name=l44 sig_type=std_logic lab=xo2}
C {lab_pin.sym} 620 850 0 1 {name=l45 sig_type=std_logic lab=xo3}
C {lab_pin.sym} 820 850 0 1 {name=l46 sig_type=std_logic lab=xo4}
C {lab_pin.sym} 1020 850 0 1 {name=l47 sig_type=std_logic lab=xo5}
C {lab_wire.sym} 1290 880 0 0 {name=l48 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1420 900 0 1 {name=l49 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 900 0 1 {name=l50 sig_type=std_logic lab=su}
