v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold divider} -400 -200 0 0 0.4 0.4 {}
T {Forty equal rppd units set VH, VM and VL as ratios of vin, so vin cancels in the period.} -400 -160 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=vin}
C {opin.sym} -400 -70 0 0 {name=p2 lab=vh}
C {opin.sym} -400 -40 0 0 {name=p3 lab=vl}
C {opin.sym} -400 -10 0 0 {name=p4 lab=vm}
C {ipin.sym} -400 20 0 0 {name=p5 lab=en_h}
C {iopin.sym} -400 50 0 0 {name=p6 lab=vss}
T {units of 2.65 kOhm, about 6 uA from vin} 40 -10 0 0 0.2 0.2 {}
T {vh at 39/40, vm at 33/40, vl at 27/40, so the ramp bottom clears the discharge cascode by 45 mV} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R1 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 0 {name=lr1a lab=vin}
C {lab_pin.sym} 0 90 0 0 {name=lr1b lab=vh}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R2 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 150 0 0 {name=lr2b lab=n2}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=R3 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=lr3b lab=n3}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R4 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=lr4b lab=n4}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R5 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=lr5b lab=n5}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=R6 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 390 0 0 {name=lr6b lab=n6}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=R7 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=lr7b lab=vm}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R8 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 510 0 0 {name=lr8b lab=n8}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=R9 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=lr9b lab=n9}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R10 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=lr10b lab=n10}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R11 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=lr11b lab=n11}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R12 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=lr12b lab=n12}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R13 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 0 {name=lr13b lab=vl}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=R14 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=lr14b lab=n14}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R15 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=lr15b lab=n15}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R16 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 990 0 0 {name=lr16b lab=n16}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=R17 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1050 0 0 {name=lr17b lab=n17}
C {sg13g2_pr/rppd.sym} 0 1080 0 0 {name=R18 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1110 0 0 {name=lr18b lab=n18}
C {sg13g2_pr/rppd.sym} 0 1140 0 0 {name=R19 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=lr19b lab=n19}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R20 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1230 0 0 {name=lr20b lab=n20}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=R21 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 0 {name=lr21b lab=n21}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=R22 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1350 0 0 {name=lr22b lab=n22}
C {sg13g2_pr/rppd.sym} 0 1380 0 0 {name=R23 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=lr23b lab=n23}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=R24 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=lr24b lab=n24}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R25 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=lr25b lab=n25}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=R26 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1590 0 0 {name=lr26b lab=n26}
C {sg13g2_pr/rppd.sym} 0 1620 0 0 {name=R27 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1650 0 0 {name=lr27b lab=n27}
C {sg13g2_pr/rppd.sym} 0 1680 0 0 {name=R28 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1710 0 0 {name=lr28b lab=n28}
C {sg13g2_pr/rppd.sym} 0 1740 0 0 {name=R29 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=lr29b lab=n29}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R30 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1830 0 0 {name=lr30b lab=n30}
C {sg13g2_pr/rppd.sym} 0 1860 0 0 {name=R31 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1890 0 0 {name=lr31b lab=n31}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=R32 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1950 0 0 {name=lr32b lab=n32}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=R33 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2010 0 0 {name=lr33b lab=n33}
C {sg13g2_pr/rppd.sym} 0 2040 0 0 {name=R34 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=lr34b lab=n34}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=R35 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2130 0 0 {name=lr35b lab=n35}
C {sg13g2_pr/rppd.sym} 0 2160 0 0 {name=R36 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2190 0 0 {name=lr36b lab=n36}
C {sg13g2_pr/rppd.sym} 0 2220 0 0 {name=R37 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2250 0 0 {name=lr37b lab=n37}
C {sg13g2_pr/rppd.sym} 0 2280 0 0 {name=R38 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 0 {name=lr38b lab=n38}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=R39 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=lr39b lab=n39}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R40 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2430 0 0 {name=lr40b lab=bot}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 2530 0 0 {name=MN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 2530 0 0 {name=l1 lab=en_h}
C {lab_pin.sym} 0 2500 0 0 {name=l2 lab=bot}
C {lab_pin.sym} 0 2530 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 0 2560 0 0 {name=l4 lab=vss}
T {cuts the divider in power-down; 0.1 kOhm on, 0.1% of the string} 40 2520 0 0 0.2 0.2 {}
T {tap decoupling: 2 pF on vh (2.6 kOhm source); 24 pF on vl, whose 23 kOhm source lets the lower comparator's kickback sag it 1 mV and delay its trip 3.4 ns at 4 pF; 0.55 us to settle} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=lc1a lab=vh}
C {lab_pin.sym} 300 90 0 0 {name=lc1b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 180 0 0 {name=C2 model=cap_cmim w=51.6u l=51.6u m=6 spiceprefix=X}
C {lab_pin.sym} 300 150 0 0 {name=lc2a lab=vl}
C {lab_pin.sym} 300 210 0 0 {name=lc2b lab=vss}
