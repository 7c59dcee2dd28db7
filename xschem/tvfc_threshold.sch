v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold divider} -300 -160 0 0 0.5 0.5 {}
T {Forty equal rppd units set vh, vm and vl as ratios of vin, so vin cancels in the period.} -300 -110 0 0 0.25 0.25 {}
T {divider} -120 -40 0 0 0.3 0.3 {}
T {tap decoupling} 1020 60 0 0 0.3 0.3 {}
T {power-down switch} -280 3600 0 0 0.3 0.3 {}
C {ipin.sym} -300 20 0 0 {name=p1 lab=vin}
C {opin.sym} 1400 140 0 0 {name=p2 lab=vh}
C {opin.sym} 1400 1220 0 0 {name=p3 lab=vl}
C {opin.sym} 1400 680 0 0 {name=p4 lab=vm}
C {ipin.sym} -300 3700 0 0 {name=p5 lab=en_h}
C {iopin.sym} -300 3800 2 0 {name=p6 lab=vss}
N -300 20 0 20 {lab=vin}
N 0 20 0 60 {lab=vin}
C {sg13g2_pr/rppd.sym} 0 90 0 0 {name=R1 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {units of 2.65 kOhm, about 6 uA from vin} 700 70 0 0 0.2 0.2 {}
N 0 120 0 140 {lab=vh}
N 0 140 0 150 {lab=vh}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=R2 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 210 0 230 {lab=n2}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=n2}
N 0 230 0 240 {lab=n2}
C {sg13g2_pr/rppd.sym} 0 270 0 0 {name=R3 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 300 0 320 {lab=n3}
C {lab_pin.sym} 0 320 0 0 {name=l3 lab=n3}
N 0 320 0 330 {lab=n3}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=R4 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 390 0 410 {lab=n4}
C {lab_pin.sym} 0 410 0 0 {name=l4 lab=n4}
N 0 410 0 420 {lab=n4}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R5 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 480 0 500 {lab=n5}
C {lab_pin.sym} 0 500 0 0 {name=l5 lab=n5}
N 0 500 0 510 {lab=n5}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=R6 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 570 0 590 {lab=n6}
C {lab_pin.sym} 0 590 0 0 {name=l6 lab=n6}
N 0 590 0 600 {lab=n6}
C {sg13g2_pr/rppd.sym} 0 630 0 0 {name=R7 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vh at 39/40, vm at 33/40 and vl at 27/40 of vin,
so the ramp bottom clears the discharge cascode by 45 mV} 700 615 0 0 0.2 0.2 {}
N 0 660 0 680 {lab=vm}
N 0 680 0 690 {lab=vm}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R8 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 750 0 770 {lab=n8}
C {lab_pin.sym} 0 770 0 0 {name=l8 lab=n8}
N 0 770 0 780 {lab=n8}
C {sg13g2_pr/rppd.sym} 0 810 0 0 {name=R9 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 840 0 860 {lab=n9}
C {lab_pin.sym} 0 860 0 0 {name=l9 lab=n9}
N 0 860 0 870 {lab=n9}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R10 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 930 0 950 {lab=n10}
C {lab_pin.sym} 0 950 0 0 {name=l10 lab=n10}
N 0 950 0 960 {lab=n10}
C {sg13g2_pr/rppd.sym} 0 990 0 0 {name=R11 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1020 0 1040 {lab=n11}
C {lab_pin.sym} 0 1040 0 0 {name=l11 lab=n11}
N 0 1040 0 1050 {lab=n11}
C {sg13g2_pr/rppd.sym} 0 1080 0 0 {name=R12 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1110 0 1130 {lab=n12}
C {lab_pin.sym} 0 1130 0 0 {name=l12 lab=n12}
N 0 1130 0 1140 {lab=n12}
C {sg13g2_pr/rppd.sym} 0 1170 0 0 {name=R13 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1200 0 1220 {lab=vl}
N 0 1220 0 1230 {lab=vl}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=R14 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1290 0 1310 {lab=n14}
C {lab_pin.sym} 0 1310 0 0 {name=l14 lab=n14}
N 0 1310 0 1320 {lab=n14}
C {sg13g2_pr/rppd.sym} 0 1350 0 0 {name=R15 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1380 0 1400 {lab=n15}
C {lab_pin.sym} 0 1400 0 0 {name=l15 lab=n15}
N 0 1400 0 1410 {lab=n15}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=R16 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1470 0 1490 {lab=n16}
C {lab_pin.sym} 0 1490 0 0 {name=l16 lab=n16}
N 0 1490 0 1500 {lab=n16}
C {sg13g2_pr/rppd.sym} 0 1530 0 0 {name=R17 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1560 0 1580 {lab=n17}
C {lab_pin.sym} 0 1580 0 0 {name=l17 lab=n17}
N 0 1580 0 1590 {lab=n17}
C {sg13g2_pr/rppd.sym} 0 1620 0 0 {name=R18 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1650 0 1670 {lab=n18}
C {lab_pin.sym} 0 1670 0 0 {name=l18 lab=n18}
N 0 1670 0 1680 {lab=n18}
C {sg13g2_pr/rppd.sym} 0 1710 0 0 {name=R19 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1740 0 1760 {lab=n19}
C {lab_pin.sym} 0 1760 0 0 {name=l19 lab=n19}
N 0 1760 0 1770 {lab=n19}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R20 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1830 0 1850 {lab=n20}
C {lab_pin.sym} 0 1850 0 0 {name=l20 lab=n20}
N 0 1850 0 1860 {lab=n20}
C {sg13g2_pr/rppd.sym} 0 1890 0 0 {name=R21 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1920 0 1940 {lab=n21}
C {lab_pin.sym} 0 1940 0 0 {name=l21 lab=n21}
N 0 1940 0 1950 {lab=n21}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=R22 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2010 0 2030 {lab=n22}
C {lab_pin.sym} 0 2030 0 0 {name=l22 lab=n22}
N 0 2030 0 2040 {lab=n22}
C {sg13g2_pr/rppd.sym} 0 2070 0 0 {name=R23 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2100 0 2120 {lab=n23}
C {lab_pin.sym} 0 2120 0 0 {name=l23 lab=n23}
N 0 2120 0 2130 {lab=n23}
C {sg13g2_pr/rppd.sym} 0 2160 0 0 {name=R24 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2190 0 2210 {lab=n24}
C {lab_pin.sym} 0 2210 0 0 {name=l24 lab=n24}
N 0 2210 0 2220 {lab=n24}
C {sg13g2_pr/rppd.sym} 0 2250 0 0 {name=R25 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2280 0 2300 {lab=n25}
C {lab_pin.sym} 0 2300 0 0 {name=l25 lab=n25}
N 0 2300 0 2310 {lab=n25}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=R26 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2370 0 2390 {lab=n26}
C {lab_pin.sym} 0 2390 0 0 {name=l26 lab=n26}
N 0 2390 0 2400 {lab=n26}
C {sg13g2_pr/rppd.sym} 0 2430 0 0 {name=R27 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2460 0 2480 {lab=n27}
C {lab_pin.sym} 0 2480 0 0 {name=l27 lab=n27}
N 0 2480 0 2490 {lab=n27}
C {sg13g2_pr/rppd.sym} 0 2520 0 0 {name=R28 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2550 0 2570 {lab=n28}
C {lab_pin.sym} 0 2570 0 0 {name=l28 lab=n28}
N 0 2570 0 2580 {lab=n28}
C {sg13g2_pr/rppd.sym} 0 2610 0 0 {name=R29 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2640 0 2660 {lab=n29}
C {lab_pin.sym} 0 2660 0 0 {name=l29 lab=n29}
N 0 2660 0 2670 {lab=n29}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R30 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2730 0 2750 {lab=n30}
C {lab_pin.sym} 0 2750 0 0 {name=l30 lab=n30}
N 0 2750 0 2760 {lab=n30}
C {sg13g2_pr/rppd.sym} 0 2790 0 0 {name=R31 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2820 0 2840 {lab=n31}
C {lab_pin.sym} 0 2840 0 0 {name=l31 lab=n31}
N 0 2840 0 2850 {lab=n31}
C {sg13g2_pr/rppd.sym} 0 2880 0 0 {name=R32 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 2910 0 2930 {lab=n32}
C {lab_pin.sym} 0 2930 0 0 {name=l32 lab=n32}
N 0 2930 0 2940 {lab=n32}
C {sg13g2_pr/rppd.sym} 0 2970 0 0 {name=R33 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 3000 0 3020 {lab=n33}
C {lab_pin.sym} 0 3020 0 0 {name=l33 lab=n33}
N 0 3020 0 3030 {lab=n33}
C {sg13g2_pr/rppd.sym} 0 3060 0 0 {name=R34 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 3090 0 3110 {lab=n34}
C {lab_pin.sym} 0 3110 0 0 {name=l34 lab=n34}
N 0 3110 0 3120 {lab=n34}
C {sg13g2_pr/rppd.sym} 0 3150 0 0 {name=R35 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 3180 0 3200 {lab=n35}
C {lab_pin.sym} 0 3200 0 0 {name=l35 lab=n35}
N 0 3200 0 3210 {lab=n35}
C {sg13g2_pr/rppd.sym} 0 3240 0 0 {name=R36 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 3270 0 3290 {lab=n36}
C {lab_pin.sym} 0 3290 0 0 {name=l36 lab=n36}
N 0 3290 0 3300 {lab=n36}
C {sg13g2_pr/rppd.sym} 0 3330 0 0 {name=R37 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 3360 0 3380 {lab=n37}
C {lab_pin.sym} 0 3380 0 0 {name=l37 lab=n37}
N 0 3380 0 3390 {lab=n37}
C {sg13g2_pr/rppd.sym} 0 3420 0 0 {name=R38 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 3450 0 3470 {lab=n38}
C {lab_pin.sym} 0 3470 0 0 {name=l38 lab=n38}
N 0 3470 0 3480 {lab=n38}
C {sg13g2_pr/rppd.sym} 0 3510 0 0 {name=R39 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 3540 0 3560 {lab=n39}
C {lab_pin.sym} 0 3560 0 0 {name=l39 lab=n39}
N 0 3560 0 3570 {lab=n39}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=R40 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 3630 0 3650 {lab=bot}
C {lab_pin.sym} 0 3650 0 0 {name=l40 lab=bot}
N 0 3650 0 3670 {lab=bot}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 3700 0 0 {name=MN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the divider in power-down,
0.1 kOhm on, 0.1% of the string} 10 3750 0 0 0.2 0.2 {}
N -300 3700 -40 3700 {lab=en_h}
N 0 3700 0 3730 {lab=vss}
N 0 3730 0 3800 {lab=vss}
N -300 3800 0 3800 {lab=vss}
N 0 140 1100 140 {lab=vh}
N 1100 140 1400 140 {lab=vh}
N 1100 140 1100 180 {lab=vh}
C {sg13g2_pr/cap_cmim.sym} 1100 210 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {2 pF, vh source 2.6 kOhm} 1230 200 0 0 0.2 0.2 {}
N 1100 240 1100 280 {lab=vss}
C {lab_pin.sym} 1100 280 0 0 {name=l41 lab=vss}
N 0 680 1400 680 {lab=vm}
N 0 1220 1100 1220 {lab=vl}
N 1100 1220 1400 1220 {lab=vl}
N 1100 1220 1100 1260 {lab=vl}
C {sg13g2_pr/cap_cmim.sym} 1100 1290 0 0 {name=C2 model=cap_cmim w=51.6u l=51.6u m=6 spiceprefix=X}
T {24 pF. With 4 pF, the lower comparator's kickback
sagged vl 1 mV through its 23 kOhm source and
delayed the trip 3.4 ns. Settles in 0.55 us.} 1230 1270 0 0 0.2 0.2 {}
N 1100 1320 1100 1360 {lab=vss}
C {lab_pin.sym} 1100 1360 0 0 {name=l42 lab=vss}
