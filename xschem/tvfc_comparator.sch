v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} -1400 -660 0 0 0.6 0.6 {}
T {References} -760 -570 0 0 0.35 0.35 {}
T {First stage, sized for offset} 40 -570 0 0 0.35 0.35 {}
T {Second stage} 0 530 0 0 0.35 0.35 {}
T {Third stage} 620 530 0 0 0.35 0.35 {}
T {Park level} 1240 530 0 0 0.35 0.35 {}
T {Trip stages} 1560 530 0 0 0.35 0.35 {}
T {Output gate, low in power-down} 2140 530 0 0 0.35 0.35 {}
T {Enable and parking switches} -1400 1420 0 0 0.35 0.35 {}
T {series switch, cuts
ibias in power-down} -690 -55 0 0 0.2 0.2 {}
T {shifts the
cascode drain
to about 0.4 V} -660 15 0 0 0.2 0.2 {}
T {reference diode,
5 uA} -690 205 0 0 0.2 0.2 {}
T {PMOS reference
diode} -300 -470 0 0 0.2 0.2 {}
T {PMOS reference
current} -270 -110 0 0 0.2 0.2 {}
T {tail, 10 uA} 300 -470 0 0 0.2 0.2 {}
T {input pair,
128/1 um in
16 fingers} 380 -170 0 0 0.2 0.2 {}
T {cascodes hide
the pair's drains} 380 -40 0 0 0.2 0.2 {}
T {resistor
loads} 170 180 0 0 0.2 0.2 {}
T {follower parks o
just below the
trip} 1110 1045 0 0 0.2 0.2 {}
T {a quarter of the
trip current in
replicas of the
follower and
the trip device} 1430 630 0 0 0.2 0.2 {}
T {cascode keeps its
trip current off vdd} 1610 1195 0 0 0.2 0.2 {}
N -1400 -500 -400 -500 {lab=vdd}
N -400 -500 -310 -500 {lab=vdd}
N -310 -500 200 -500 {lab=vdd}
N 200 -500 290 -500 {lab=vdd}
N -1400 300 -700 300 {lab=vss}
N -700 300 -580 300 {lab=vss}
N -580 300 -400 300 {lab=vss}
N -400 300 -280 300 {lab=vss}
N -280 300 100 300 {lab=vss}
N 100 300 300 300 {lab=vss}
N -1400 -170 -700 -170 {lab=ibias}
N -700 -170 -700 -130 {lab=ibias}
N -700 -70 -700 10 {lab=ncas}
N -700 -100 -580 -100 {lab=vss}
N -580 -100 -580 160 {lab=vss}
N -700 70 -700 100 {lab=nb}
N -700 100 -700 130 {lab=nb}
N -740 160 -740 100 {lab=nb}
N -740 100 -700 100 {lab=nb}
N -700 190 -700 300 {lab=vss}
N -700 160 -580 160 {lab=vss}
N -580 160 -580 300 {lab=vss}
N -400 -460 -400 -500 {lab=vdd}
N -400 -430 -310 -430 {lab=vdd}
N -310 -430 -310 -500 {lab=vdd}
N -400 -400 -400 -385 {lab=pb}
N -400 -385 -400 -370 {lab=pb}
N -400 -385 -460 -385 {lab=pb}
N -460 -385 -460 -430 {lab=pb}
N -460 -430 -440 -430 {lab=pb}
N -400 -310 -400 -230 {lab=pc}
N -400 -170 -400 -100 {lab=kpc}
N -400 -40 -400 300 {lab=vss}
N -400 -200 -280 -200 {lab=vss}
N -280 -200 -280 -70 {lab=vss}
N -400 -70 -280 -70 {lab=vss}
N -280 -70 -280 300 {lab=vss}
N 200 -460 200 -500 {lab=vdd}
N 200 -430 290 -430 {lab=vdd}
N 290 -430 290 -500 {lab=vdd}
N 200 -400 200 -330 {lab=st1}
N 200 -300 290 -300 {lab=vdd}
N 290 -300 290 -430 {lab=vdd}
N 200 -270 200 -230 {lab=t1}
N 100 -230 160 -230 {lab=t1}
N 160 -230 200 -230 {lab=t1}
N 200 -230 300 -230 {lab=t1}
N 300 -230 360 -230 {lab=t1}
N 100 -180 100 -230 {lab=t1}
N 100 -150 160 -150 {lab=t1}
N 160 -150 160 -230 {lab=t1}
N 100 -120 100 -85 {lab=d1}
N 100 -85 100 -50 {lab=d1}
N 300 -180 300 -230 {lab=t1}
N 300 -150 360 -150 {lab=t1}
N 360 -150 360 -230 {lab=t1}
N 300 -120 300 -85 {lab=d2}
N 300 -85 300 -50 {lab=d2}
N 100 -20 160 -20 {lab=d1}
N 160 -20 160 -85 {lab=d1}
N 160 -85 100 -85 {lab=d1}
N 100 10 100 240 {lab=a1}
N 300 -20 360 -20 {lab=d2}
N 360 -20 360 -85 {lab=d2}
N 360 -85 300 -85 {lab=d2}
N 300 10 300 240 {lab=a2}
N -100 600 200 600 {lab=vdd}
N 200 600 290 600 {lab=vdd}
N 290 600 800 600 {lab=vdd}
N 800 600 890 600 {lab=vdd}
N 890 600 1300 600 {lab=vdd}
N 1300 600 1390 600 {lab=vdd}
N 1390 600 1600 600 {lab=vdd}
N 1600 600 1690 600 {lab=vdd}
N 1690 600 1900 600 {lab=vdd}
N 1900 600 1990 600 {lab=vdd}
N 1990 600 2200 600 {lab=vdd}
N 2200 600 2290 600 {lab=vdd}
N 2290 600 2400 600 {lab=vdd}
N 2400 600 2490 600 {lab=vdd}
N 2490 600 2620 600 {lab=vdd}
N 2620 600 2710 600 {lab=vdd}
N 100 1300 300 1300 {lab=vss}
N 300 1300 600 1300 {lab=vss}
N 600 1300 700 1300 {lab=vss}
N 700 1300 900 1300 {lab=vss}
N 900 1300 1000 1300 {lab=vss}
N 1000 1300 1200 1300 {lab=vss}
N 1200 1300 1300 1300 {lab=vss}
N 1300 1300 1420 1300 {lab=vss}
N 1420 1300 1600 1300 {lab=vss}
N 1600 1300 1720 1300 {lab=vss}
N 1720 1300 1900 1300 {lab=vss}
N 1900 1300 2020 1300 {lab=vss}
N 2020 1300 2200 1300 {lab=vss}
N 2200 1300 2320 1300 {lab=vss}
N 2320 1300 2620 1300 {lab=vss}
N 2620 1300 2740 1300 {lab=vss}
N 2740 1300 2800 1300 {lab=vss}
N 200 640 200 600 {lab=vdd}
N 200 670 290 670 {lab=vdd}
N 290 670 290 600 {lab=vdd}
N 200 700 200 770 {lab=st2}
N 200 800 290 800 {lab=vdd}
N 290 800 290 670 {lab=vdd}
N 200 830 200 870 {lab=t2}
N 100 870 160 870 {lab=t2}
N 160 870 200 870 {lab=t2}
N 200 870 300 870 {lab=t2}
N 300 870 360 870 {lab=t2}
N 100 920 100 870 {lab=t2}
N 100 950 160 950 {lab=t2}
N 160 950 160 870 {lab=t2}
N 100 980 100 1240 {lab=b1}
N 300 920 300 870 {lab=t2}
N 300 950 360 950 {lab=t2}
N 360 950 360 870 {lab=t2}
N 300 980 300 1240 {lab=b2}
N 800 640 800 600 {lab=vdd}
N 800 670 890 670 {lab=vdd}
N 890 670 890 600 {lab=vdd}
N 800 700 800 770 {lab=st3}
N 800 800 890 800 {lab=vdd}
N 890 800 890 670 {lab=vdd}
N 800 830 800 870 {lab=t3}
N 700 870 760 870 {lab=t3}
N 760 870 800 870 {lab=t3}
N 800 870 900 870 {lab=t3}
N 900 870 960 870 {lab=t3}
N 960 870 1100 870 {lab=t3}
N 700 920 700 870 {lab=t3}
N 700 950 760 950 {lab=t3}
N 760 950 760 870 {lab=t3}
N 700 980 700 1090 {lab=pm}
N 700 1090 700 1120 {lab=pm}
N 900 920 900 870 {lab=t3}
N 900 950 960 950 {lab=t3}
N 960 950 960 870 {lab=t3}
N 900 980 900 1060 {lab=o}
N 900 1060 900 1120 {lab=o}
N 700 1180 700 1300 {lab=vss}
N 700 1150 600 1150 {lab=vss}
N 600 1150 600 1300 {lab=vss}
N 700 1090 800 1090 {lab=pm}
N 800 1090 800 1150 {lab=pm}
N 740 1150 800 1150 {lab=pm}
N 800 1150 860 1150 {lab=pm}
N 900 1180 900 1300 {lab=vss}
N 900 1150 1000 1150 {lab=vss}
N 1000 1150 1000 1300 {lab=vss}
N 1100 970 1100 870 {lab=t3}
N 1100 1030 1100 1060 {lab=o}
N 1100 1060 900 1060 {lab=o}
N 1100 1000 1200 1000 {lab=vss}
N 1200 1000 1200 1300 {lab=vss}
N 1300 640 1300 600 {lab=vdd}
N 1300 670 1390 670 {lab=vdd}
N 1390 670 1390 600 {lab=vdd}
N 1300 700 1300 770 {lab=svg}
N 1300 800 1390 800 {lab=vdd}
N 1390 800 1390 670 {lab=vdd}
N 1300 830 1300 920 {lab=vg}
N 1300 920 1300 950 {lab=vg}
N 1300 920 1240 920 {lab=vg}
N 1240 920 1240 980 {lab=vg}
N 1240 980 1260 980 {lab=vg}
N 1300 1010 1300 1090 {lab=vr}
N 1300 1090 1300 1120 {lab=vr}
N 1300 980 1420 980 {lab=vss}
N 1420 980 1420 1150 {lab=vss}
N 1300 1090 1240 1090 {lab=vr}
N 1240 1090 1240 1150 {lab=vr}
N 1240 1150 1260 1150 {lab=vr}
N 1300 1180 1300 1300 {lab=vss}
N 1300 1150 1420 1150 {lab=vss}
N 1420 1150 1420 1300 {lab=vss}
N 1600 640 1600 600 {lab=vdd}
N 1600 670 1690 670 {lab=vdd}
N 1690 670 1690 600 {lab=vdd}
N 1600 700 1600 770 {lab=so2}
N 1600 800 1690 800 {lab=vdd}
N 1690 800 1690 670 {lab=vdd}
N 1600 830 1600 890 {lab=o2}
N 1600 890 1600 950 {lab=o2}
N 1600 1010 1600 1120 {lab=y1}
N 1600 980 1720 980 {lab=vss}
N 1720 980 1720 1150 {lab=vss}
N 1600 1180 1600 1300 {lab=vss}
N 1600 1150 1720 1150 {lab=vss}
N 1720 1150 1720 1300 {lab=vss}
N 1600 890 1840 890 {lab=o2}
N 1840 890 1840 800 {lab=o2}
N 1840 800 1860 800 {lab=o2}
N 1900 770 1900 600 {lab=vdd}
N 1900 800 1990 800 {lab=vdd}
N 1990 800 1990 600 {lab=vdd}
N 1900 830 1900 900 {lab=o3}
N 1900 900 1900 950 {lab=o3}
N 1900 1010 1900 1120 {lab=ko3}
N 1900 980 2020 980 {lab=vss}
N 2020 980 2020 1150 {lab=vss}
N 1900 1180 1900 1300 {lab=vss}
N 1900 1150 2020 1150 {lab=vss}
N 2020 1150 2020 1300 {lab=vss}
N 2200 670 2200 600 {lab=vdd}
N 2200 700 2290 700 {lab=vdd}
N 2290 700 2290 600 {lab=vdd}
N 2400 670 2400 600 {lab=vdd}
N 2400 700 2490 700 {lab=vdd}
N 2490 700 2490 600 {lab=vdd}
N 2200 730 2200 770 {lab=x1}
N 2200 770 2400 770 {lab=x1}
N 2400 770 2400 730 {lab=x1}
N 2200 770 2200 870 {lab=x1}
N 2400 770 2540 770 {lab=x1}
N 1900 900 2120 900 {lab=o3}
N 2120 900 2160 900 {lab=o3}
N 2120 900 2120 700 {lab=o3}
N 2120 700 2160 700 {lab=o3}
N 2200 930 2200 1020 {lab=x2}
N 2200 900 2320 900 {lab=vss}
N 2320 900 2320 1050 {lab=vss}
N 2200 1080 2200 1300 {lab=vss}
N 2200 1050 2320 1050 {lab=vss}
N 2320 1050 2320 1300 {lab=vss}
N 2540 770 2540 875 {lab=x1}
N 2540 875 2580 875 {lab=x1}
N 2580 800 2580 875 {lab=x1}
N 2580 875 2580 950 {lab=x1}
N 2620 770 2620 600 {lab=vdd}
N 2620 800 2710 800 {lab=vdd}
N 2710 800 2710 600 {lab=vdd}
N 2620 830 2620 875 {lab=out}
N 2620 875 2620 920 {lab=out}
N 2620 875 2760 875 {lab=out}
N 2620 980 2620 1300 {lab=vss}
N 2620 950 2740 950 {lab=vss}
N 2740 950 2740 1300 {lab=vss}
N -700 1500 -580 1500 {lab=vdd}
N -580 1500 -520 1500 {lab=vdd}
N -520 1500 -380 1500 {lab=vdd}
N -380 1500 -320 1500 {lab=vdd}
N -320 1500 -180 1500 {lab=vdd}
N -180 1500 -120 1500 {lab=vdd}
N -120 1500 20 1500 {lab=vdd}
N 20 1500 80 1500 {lab=vdd}
N -60 1840 20 1840 {lab=vss}
N 20 1840 120 1840 {lab=vss}
N 120 1840 220 1840 {lab=vss}
N 220 1840 320 1840 {lab=vss}
N 320 1840 420 1840 {lab=vss}
N 420 1840 520 1840 {lab=vss}
N 520 1840 620 1840 {lab=vss}
N 620 1840 720 1840 {lab=vss}
N 720 1840 820 1840 {lab=vss}
N 820 1840 920 1840 {lab=vss}
N 920 1840 1020 1840 {lab=vss}
N 1020 1840 1120 1840 {lab=vss}
N -1400 1660 -640 1660 {lab=en_h}
N -640 1660 -440 1660 {lab=en_h}
N -440 1660 -240 1660 {lab=en_h}
N -240 1660 -20 1660 {lab=en_h}
N -640 1660 -640 1580 {lab=en_h}
N -640 1580 -620 1580 {lab=en_h}
N -580 1550 -580 1500 {lab=vdd}
N -580 1580 -520 1580 {lab=vdd}
N -520 1580 -520 1500 {lab=vdd}
N -580 1610 -580 1630 {lab=pb}
N -440 1660 -440 1580 {lab=en_h}
N -440 1580 -420 1580 {lab=en_h}
N -380 1550 -380 1500 {lab=vdd}
N -380 1580 -320 1580 {lab=vdd}
N -320 1580 -320 1500 {lab=vdd}
N -380 1610 -380 1630 {lab=pc}
N -240 1660 -240 1580 {lab=en_h}
N -240 1580 -220 1580 {lab=en_h}
N -180 1550 -180 1500 {lab=vdd}
N -180 1580 -120 1580 {lab=vdd}
N -120 1580 -120 1500 {lab=vdd}
N -180 1610 -180 1630 {lab=o2}
N -20 1580 -20 1660 {lab=en_h}
N -20 1660 -20 1730 {lab=en_h}
N 20 1550 20 1500 {lab=vdd}
N 20 1580 80 1580 {lab=vdd}
N 80 1580 80 1500 {lab=vdd}
N 20 1610 20 1660 {lab=enb}
N 20 1660 20 1700 {lab=enb}
N 20 1760 20 1840 {lab=vss}
N 20 1730 120 1730 {lab=vss}
N 120 1730 120 1840 {lab=vss}
N 20 1660 160 1660 {lab=enb}
N 160 1660 360 1660 {lab=enb}
N 360 1660 560 1660 {lab=enb}
N 560 1660 760 1660 {lab=enb}
N 760 1660 960 1660 {lab=enb}
N 160 1660 160 1730 {lab=enb}
N 160 1730 180 1730 {lab=enb}
N 220 1700 220 1680 {lab=nb}
N 220 1760 220 1840 {lab=vss}
N 220 1730 320 1730 {lab=vss}
N 320 1730 320 1840 {lab=vss}
N 360 1660 360 1730 {lab=enb}
N 360 1730 380 1730 {lab=enb}
N 420 1700 420 1680 {lab=ncas}
N 420 1760 420 1840 {lab=vss}
N 420 1730 520 1730 {lab=vss}
N 520 1730 520 1840 {lab=vss}
N 560 1660 560 1730 {lab=enb}
N 560 1730 580 1730 {lab=enb}
N 620 1700 620 1680 {lab=o}
N 620 1760 620 1840 {lab=vss}
N 620 1730 720 1730 {lab=vss}
N 720 1730 720 1840 {lab=vss}
N 760 1660 760 1730 {lab=enb}
N 760 1730 780 1730 {lab=enb}
N 820 1700 820 1680 {lab=vg}
N 820 1760 820 1840 {lab=vss}
N 820 1730 920 1730 {lab=vss}
N 920 1730 920 1840 {lab=vss}
N 960 1660 960 1730 {lab=enb}
N 960 1730 980 1730 {lab=enb}
N 1020 1700 1020 1680 {lab=o3}
N 1020 1760 1020 1840 {lab=vss}
N 1020 1730 1120 1730 {lab=vss}
N 1120 1730 1120 1840 {lab=vss}
C {ipin.sym} -1400 -250 0 0 {name=p1 lab=inp}
C {ipin.sym} -1400 -210 0 0 {name=p2 lab=inn}
C {opin.sym} 2760 875 0 0 {name=p3 lab=out}
C {ipin.sym} -1400 -170 0 0 {name=p4 lab=ibias}
C {ipin.sym} -1400 1660 0 0 {name=p5 lab=en_h}
C {iopin.sym} -1400 -500 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1400 300 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1580 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1730 0 0 {name=M31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 -100 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -700 40 0 1 {name=R1 w=0.5u l=153.8u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 160 0 0 {name=M21 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1730 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1730 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -70 0 0 {name=M24 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -200 0 0 {name=M24C l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -400 -340 0 1 {name=R2 w=0.5u l=230.8u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -430 0 0 {name=M25 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 1580 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1580 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -430 0 0 {name=M1 l=1u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -300 0 0 {name=M1C l=0.5u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -150 0 0 {name=M2 l=1u w=128u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -150 0 0 {name=M3 l=1u w=128u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -20 0 0 {name=M2C l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -20 0 0 {name=M3C l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 270 0 1 {name=R3 w=0.5u l=126.9u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 300 270 0 0 {name=R4 w=0.5u l=126.9u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 670 0 0 {name=M4 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 800 0 0 {name=M4C l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 950 0 0 {name=M5 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 950 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 1270 0 1 {name=R5 w=0.5u l=153.8u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 300 1270 0 0 {name=R6 w=0.5u l=153.8u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 670 0 0 {name=M7 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=M7C l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 950 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 950 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1150 0 1 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1150 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1000 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1730 0 0 {name=M29 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 670 0 0 {name=M32 l=1u w=0.32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 800 0 0 {name=M32C l=0.5u w=0.32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 980 0 0 {name=M33 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1150 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1730 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 1150 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 980 0 0 {name=M13C l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 670 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 800 0 0 {name=M14C l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1580 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 800 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1150 0 0 {name=M17 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 980 0 0 {name=M17C l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1730 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 700 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 700 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 900 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1050 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 800 0 0 {name=M44 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 950 0 0 {name=M45 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -100 0 0 {name=l1 sig_type=std_logic lab=en_h}
C {lab_wire.sym} -700 -10 0 0 {name=l2 sig_type=std_logic lab=ncas}
C {lab_wire.sym} -700 120 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_wire.sym} -460 -410 0 0 {name=l70 sig_type=std_logic lab=pb}
C {lab_wire.sym} -400 -270 0 1 {name=l4 sig_type=std_logic lab=pc}
C {lab_pin.sym} -440 -200 0 0 {name=l5 sig_type=std_logic lab=ncas}
C {lab_wire.sym} -400 -135 0 1 {name=l6 sig_type=std_logic lab=kpc}
C {lab_pin.sym} -440 -70 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 160 -430 0 0 {name=l8 sig_type=std_logic lab=pb}
C {lab_wire.sym} 200 -365 0 1 {name=l9 sig_type=std_logic lab=st1}
C {lab_pin.sym} 160 -300 0 0 {name=l10 sig_type=std_logic lab=pc}
C {lab_wire.sym} 250 -230 0 0 {name=l11 sig_type=std_logic lab=t1}
C {lab_pin.sym} 60 -150 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 -150 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 60 -20 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -100 0 0 {name=l15 sig_type=std_logic lab=d1}
C {lab_wire.sym} 100 100 0 0 {name=l16 sig_type=std_logic lab=a1}
C {lab_pin.sym} 260 -20 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 -100 0 0 {name=l18 sig_type=std_logic lab=d2}
C {lab_wire.sym} 300 100 0 1 {name=l19 sig_type=std_logic lab=a2}
C {lab_pin.sym} -100 600 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 1300 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 670 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_wire.sym} 200 735 0 1 {name=l23 sig_type=std_logic lab=st2}
C {lab_pin.sym} 160 800 0 0 {name=l24 sig_type=std_logic lab=pc}
C {lab_wire.sym} 250 870 0 0 {name=l25 sig_type=std_logic lab=t2}
C {lab_pin.sym} 60 950 0 0 {name=l26 sig_type=std_logic lab=a1}
C {lab_wire.sym} 100 1100 0 0 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 260 950 0 0 {name=l28 sig_type=std_logic lab=a2}
C {lab_wire.sym} 300 1100 0 1 {name=l29 sig_type=std_logic lab=b2}
C {lab_pin.sym} 760 670 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_wire.sym} 800 735 0 1 {name=l31 sig_type=std_logic lab=st3}
C {lab_pin.sym} 760 800 0 0 {name=l32 sig_type=std_logic lab=pc}
C {lab_wire.sym} 1030 870 0 0 {name=l33 sig_type=std_logic lab=t3}
C {lab_pin.sym} 660 950 0 0 {name=l34 sig_type=std_logic lab=b1}
C {lab_wire.sym} 700 1040 0 0 {name=l35 sig_type=std_logic lab=pm}
C {lab_pin.sym} 860 950 0 0 {name=l36 sig_type=std_logic lab=b2}
C {lab_wire.sym} 900 1040 0 0 {name=l37 sig_type=std_logic lab=o}
C {lab_pin.sym} 1060 1000 0 0 {name=l38 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1260 670 0 0 {name=l39 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1300 735 0 1 {name=l40 sig_type=std_logic lab=svg}
C {lab_pin.sym} 1260 800 0 0 {name=l41 sig_type=std_logic lab=pc}
C {lab_wire.sym} 1300 880 0 1 {name=l42 sig_type=std_logic lab=vg}
C {lab_wire.sym} 1300 1050 0 1 {name=l43 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1560 670 0 0 {name=l44 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1600 735 0 1 {name=l45 sig_type=std_logic lab=so2}
C {lab_pin.sym} 1560 800 0 0 {name=l46 sig_type=std_logic lab=pc}
C {lab_wire.sym} 1600 920 0 0 {name=l47 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1560 980 0 0 {name=l48 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 1600 1065 0 1 {name=l49 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1560 1150 0 0 {name=l50 sig_type=std_logic lab=o}
C {lab_wire.sym} 1900 925 0 0 {name=l51 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1860 980 0 0 {name=l52 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 1900 1065 0 1 {name=l53 sig_type=std_logic lab=ko3}
C {lab_pin.sym} 1860 1150 0 0 {name=l54 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2360 700 0 0 {name=l55 sig_type=std_logic lab=en_h}
C {lab_wire.sym} 2300 770 0 0 {name=l56 sig_type=std_logic lab=x1}
C {lab_wire.sym} 2200 975 0 1 {name=l57 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2160 1050 0 0 {name=l58 sig_type=std_logic lab=en_h}
C {lab_pin.sym} -700 1500 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 1840 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 1630 0 1 {name=l61 sig_type=std_logic lab=pb}
C {lab_pin.sym} -380 1630 0 1 {name=l62 sig_type=std_logic lab=pc}
C {lab_pin.sym} -180 1630 0 1 {name=l63 sig_type=std_logic lab=o2}
C {lab_wire.sym} 90 1660 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 1680 0 1 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 1680 0 1 {name=l66 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 620 1680 0 1 {name=l67 sig_type=std_logic lab=o}
C {lab_pin.sym} 820 1680 0 1 {name=l68 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1020 1680 0 1 {name=l69 sig_type=std_logic lab=o3}
