v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode mirror and steering} -1100 -680 0 0 0.6 0.6 {}
T {Charge gate driver} -500 -580 0 0 0.35 0.35 {}
T {Discharge gate driver} -250 -580 0 0 0.35 0.35 {}
T {Feed and charge sources} 60 -580 0 0 0.35 0.35 {}
T {Dummy-node buffer} 800 -580 0 0 0.35 0.35 {}
T {Bias} -960 0 0 0 0.35 0.35 {}
T {NMOS mirror} -60 30 0 0 0.35 0.35 {}
T {Steering switches} 130 -222 0 0 0.35 0.35 {}
T {Enable and power-down switches} -1100 470 0 0 0.35 0.35 {}
T {not connected in this cell} -1085 -107 0 0 0.2 0.2 {}
T {cascode bias diode,
density of the
sink cascode} -1085 115 0 0 0.2 0.2 {}
T {triode, leaves
about 0.2 V
across the sinks} -1085 245 0 0 0.2 0.2 {}
T {copy of the bias
stack, 5 uA} -670 305 0 0 0.2 0.2 {}
T {bias diode,
five 1 uA units} -670 -385 0 0 0.2 0.2 {}
T {current-starved, slow
edges of equal slope
keep the switches'
feedthrough small} -420 -240 0 0 0.2 0.2 {}
T {limit sized so that
both gate edges
slew alike} -420 -150 0 0 0.2 0.2 {}
T {mirror image of the
charge gate driver} -170 -240 0 0 0.2 0.2 {}
T {feed source,
one reference unit} 200 -470 0 0 0.2 0.2 {}
T {feed cascode,
one unit} 200 -340 0 0 0.2 0.2 {}
T {diode-side
cascode} 110 170 0 0 0.2 0.2 {}
T {NMOS diode, low
overdrive for
the 0.38 V floor} 110 300 0 0 0.2 0.2 {}
T {sink cascode} 470 125 0 0 0.2 0.2 {}
T {sink, 1:1 copy
of the diode} 470 250 0 0 0.2 0.2 {}
T {charge source,
one reference unit} 520 -470 0 0 0.2 0.2 {}
T {charge cascode,
one unit} 520 -340 0 0 0.2 0.2 {}
T {small for low
charge injection} 690 -175 0 0 0.2 0.2 {}
T {tail, 6 uA} 990 -470 0 0 0.2 0.2 {}
T {input pair,
weak inversion} 1090 -255 0 0 0.2 0.2 {}
T {first-stage
load} 730 305 0 0 0.2 0.2 {}
T {0.22 pF} 1215 -125 0 0 0.2 0.2 {}
T {9.3 kOhm, above
M34's 1/gm} 1070 0 0 0 0.2 0.2 {}
T {weak inversion,
short for a small
gate capacitance} 1330 305 0 0 0.2 0.2 {}
T {12 uA, above
the largest Ix} 1420 -470 0 0 0.2 0.2 {}
N -1100 -500 -680 -500 {lab=vdd}
N -680 -500 -590 -500 {lab=vdd}
N -590 -500 -430 -500 {lab=vdd}
N -430 -500 -340 -500 {lab=vdd}
N -340 -500 -180 -500 {lab=vdd}
N -180 -500 -90 -500 {lab=vdd}
N -90 -500 100 -500 {lab=vdd}
N 100 -500 190 -500 {lab=vdd}
N 190 -500 420 -500 {lab=vdd}
N 420 -500 510 -500 {lab=vdd}
N 510 -500 920 -500 {lab=vdd}
N 920 -500 980 -500 {lab=vdd}
N 980 -500 1320 -500 {lab=vdd}
N 1320 -500 1410 -500 {lab=vdd}
N -1100 380 -970 380 {lab=vss}
N -970 380 -870 380 {lab=vss}
N -870 380 -680 380 {lab=vss}
N -680 380 -580 380 {lab=vss}
N -580 380 -430 380 {lab=vss}
N -430 380 -330 380 {lab=vss}
N -330 380 -180 380 {lab=vss}
N -180 380 -80 380 {lab=vss}
N -80 380 0 380 {lab=vss}
N 0 380 100 380 {lab=vss}
N 100 380 360 380 {lab=vss}
N 360 380 460 380 {lab=vss}
N 460 380 720 380 {lab=vss}
N 720 380 820 380 {lab=vss}
N 820 380 1080 380 {lab=vss}
N 1080 380 1180 380 {lab=vss}
N 1180 380 1320 380 {lab=vss}
N 1320 380 1420 380 {lab=vss}
N -1100 60 -870 60 {lab=ibias}
N -870 60 -870 100 {lab=ibias}
N -870 60 -780 60 {lab=ibias}
N -780 60 -780 130 {lab=ibias}
N -780 130 -780 260 {lab=ibias}
N -830 130 -780 130 {lab=ibias}
N -780 130 -720 130 {lab=ibias}
N -830 260 -780 260 {lab=ibias}
N -780 260 -720 260 {lab=ibias}
N -870 160 -870 230 {lab=bias_mid}
N -870 290 -870 380 {lab=vss}
N -870 130 -970 130 {lab=vss}
N -970 130 -970 260 {lab=vss}
N -870 260 -970 260 {lab=vss}
N -970 260 -970 380 {lab=vss}
N -680 160 -680 230 {lab=copy_mid}
N -680 290 -680 380 {lab=vss}
N -680 130 -580 130 {lab=vss}
N -580 130 -580 260 {lab=vss}
N -680 260 -580 260 {lab=vss}
N -580 260 -580 380 {lab=vss}
N -680 100 -680 -380 {lab=vbp}
N -680 -380 -680 -400 {lab=vbp}
N -680 -380 -740 -380 {lab=vbp}
N -740 -380 -740 -430 {lab=vbp}
N -740 -430 -720 -430 {lab=vbp}
N -680 -460 -680 -500 {lab=vdd}
N -680 -430 -590 -430 {lab=vdd}
N -590 -430 -590 -500 {lab=vdd}
N -430 -460 -430 -500 {lab=vdd}
N -430 -400 -430 -330 {lab=pc_mid}
N -430 -270 -430 100 {lab=g_chg}
N -430 160 -430 230 {lab=nc_mid}
N -430 290 -430 380 {lab=vss}
N -430 -430 -340 -430 {lab=vdd}
N -340 -430 -340 -500 {lab=vdd}
N -430 -300 -340 -300 {lab=vdd}
N -340 -300 -340 -430 {lab=vdd}
N -430 130 -330 130 {lab=vss}
N -330 130 -330 260 {lab=vss}
N -430 260 -330 260 {lab=vss}
N -330 260 -330 380 {lab=vss}
N -180 -460 -180 -500 {lab=vdd}
N -180 -400 -180 -330 {lab=pd_mid}
N -180 -270 -180 100 {lab=g_dis}
N -180 160 -180 230 {lab=nd_mid}
N -180 290 -180 380 {lab=vss}
N -180 -430 -90 -430 {lab=vdd}
N -90 -430 -90 -500 {lab=vdd}
N -180 -300 -90 -300 {lab=vdd}
N -90 -300 -90 -430 {lab=vdd}
N -180 130 -80 130 {lab=vss}
N -80 130 -80 260 {lab=vss}
N -180 260 -80 260 {lab=vss}
N -80 260 -80 380 {lab=vss}
N 100 -460 100 -500 {lab=vdd}
N 100 -400 100 -330 {lab=feed_mid}
N 100 -430 190 -430 {lab=vdd}
N 190 -430 190 -500 {lab=vdd}
N 100 -300 190 -300 {lab=vdd}
N 190 -300 190 -430 {lab=vdd}
N 100 -270 100 80 {lab=ndiode}
N 100 80 100 100 {lab=ndiode}
N 100 80 220 80 {lab=ndiode}
N 220 80 220 260 {lab=ndiode}
N 100 160 100 230 {lab=dio_mid}
N 100 290 100 380 {lab=vss}
N 100 130 0 130 {lab=vss}
N 0 130 0 260 {lab=vss}
N 100 260 0 260 {lab=vss}
N 0 260 0 380 {lab=vss}
N 140 260 220 260 {lab=ndiode}
N 220 260 320 260 {lab=ndiode}
N 360 160 360 230 {lab=dis_mid}
N 360 290 360 380 {lab=vss}
N 360 130 460 130 {lab=vss}
N 460 130 460 260 {lab=vss}
N 360 260 460 260 {lab=vss}
N 460 260 460 380 {lab=vss}
N 420 -460 420 -500 {lab=vdd}
N 420 -400 420 -330 {lab=chg_mid}
N 420 -430 510 -430 {lab=vdd}
N 510 -430 510 -500 {lab=vdd}
N 420 -300 510 -300 {lab=vdd}
N 510 -300 510 -430 {lab=vdd}
N 420 -270 420 -230 {lab=chg}
N 300 -230 420 -230 {lab=chg}
N 420 -230 540 -230 {lab=chg}
N 300 -230 300 -180 {lab=chg}
N 540 -230 540 -180 {lab=chg}
N 300 -150 200 -150 {lab=vss}
N 300 -30 200 -30 {lab=vss}
N 300 -120 300 -60 {lab=dummy}
N 540 -150 640 -150 {lab=vss}
N 540 -30 640 -30 {lab=vss}
N 540 -120 540 -60 {lab=ramp}
N 300 0 300 40 {lab=dis}
N 300 40 360 40 {lab=dis}
N 360 40 540 40 {lab=dis}
N 540 40 540 0 {lab=dis}
N 360 100 360 40 {lab=dis}
N 920 -460 920 -500 {lab=vdd}
N 920 -430 980 -430 {lab=vdd}
N 980 -430 980 -500 {lab=vdd}
N 920 -400 920 -370 {lab=btail}
N 820 -370 920 -370 {lab=btail}
N 920 -370 1080 -370 {lab=btail}
N 820 -370 820 -330 {lab=btail}
N 1080 -370 1080 -330 {lab=btail}
N 820 -300 900 -300 {lab=vdd}
N 1080 -300 1160 -300 {lab=vdd}
N 820 -270 820 200 {lab=bdio}
N 820 200 820 230 {lab=bdio}
N 1080 -270 1080 -120 {lab=bx}
N 1080 -120 1080 180 {lab=bx}
N 1080 180 1080 230 {lab=bx}
N 820 290 820 380 {lab=vss}
N 820 260 720 260 {lab=vss}
N 720 260 720 380 {lab=vss}
N 820 200 950 200 {lab=bdio}
N 950 200 950 260 {lab=bdio}
N 860 260 950 260 {lab=bdio}
N 950 260 1040 260 {lab=bdio}
N 1080 290 1080 380 {lab=vss}
N 1080 260 1180 260 {lab=vss}
N 1180 260 1180 380 {lab=vss}
N 1080 -120 1200 -120 {lab=bx}
N 1200 -60 1200 -20 {lab=cz}
N 1200 40 1200 60 {lab=dummy}
N 1200 60 1320 60 {lab=dummy}
N 1080 180 1260 180 {lab=bx}
N 1260 180 1260 260 {lab=bx}
N 1260 260 1280 260 {lab=bx}
N 1320 290 1320 380 {lab=vss}
N 1320 260 1420 260 {lab=vss}
N 1420 260 1420 380 {lab=vss}
N 1320 -460 1320 -500 {lab=vdd}
N 1320 -430 1410 -430 {lab=vdd}
N 1410 -430 1410 -500 {lab=vdd}
N 1320 -400 1320 60 {lab=dummy}
N 1320 60 1320 230 {lab=dummy}
N -1000 540 -880 540 {lab=vdd}
N -880 540 -820 540 {lab=vdd}
N -820 540 -680 540 {lab=vdd}
N -680 540 -620 540 {lab=vdd}
N -760 880 -680 880 {lab=vss}
N -680 880 -580 880 {lab=vss}
N -580 880 -480 880 {lab=vss}
N -480 880 -380 880 {lab=vss}
N -380 880 -280 880 {lab=vss}
N -280 880 -180 880 {lab=vss}
N -180 880 -80 880 {lab=vss}
N -80 880 20 880 {lab=vss}
N 20 880 120 880 {lab=vss}
N 120 880 220 880 {lab=vss}
N 220 880 320 880 {lab=vss}
N 320 880 420 880 {lab=vss}
N 420 880 520 880 {lab=vss}
N 520 880 620 880 {lab=vss}
N 620 880 720 880 {lab=vss}
N 720 880 820 880 {lab=vss}
N 820 880 920 880 {lab=vss}
N 920 880 1020 880 {lab=vss}
N -1100 700 -940 700 {lab=en_h}
N -940 700 -720 700 {lab=en_h}
N -940 700 -940 620 {lab=en_h}
N -940 620 -920 620 {lab=en_h}
N -880 590 -880 540 {lab=vdd}
N -880 620 -820 620 {lab=vdd}
N -820 620 -820 540 {lab=vdd}
N -880 650 -880 670 {lab=vbp}
N -720 620 -720 700 {lab=en_h}
N -720 700 -720 770 {lab=en_h}
N -680 590 -680 540 {lab=vdd}
N -680 620 -620 620 {lab=vdd}
N -620 620 -620 540 {lab=vdd}
N -680 650 -680 700 {lab=en_b}
N -680 700 -680 740 {lab=en_b}
N -680 800 -680 880 {lab=vss}
N -680 770 -580 770 {lab=vss}
N -580 770 -580 880 {lab=vss}
N -680 700 -540 700 {lab=en_b}
N -540 700 -340 700 {lab=en_b}
N -340 700 -140 700 {lab=en_b}
N -140 700 60 700 {lab=en_b}
N 60 700 260 700 {lab=en_b}
N 260 700 460 700 {lab=en_b}
N 460 700 660 700 {lab=en_b}
N 660 700 860 700 {lab=en_b}
N -540 700 -540 770 {lab=en_b}
N -540 770 -520 770 {lab=en_b}
N -480 740 -480 720 {lab=ibias}
N -480 800 -480 880 {lab=vss}
N -480 770 -380 770 {lab=vss}
N -380 770 -380 880 {lab=vss}
N -340 700 -340 770 {lab=en_b}
N -340 770 -320 770 {lab=en_b}
N -280 740 -280 720 {lab=ndiode}
N -280 800 -280 880 {lab=vss}
N -280 770 -180 770 {lab=vss}
N -180 770 -180 880 {lab=vss}
N -140 700 -140 770 {lab=en_b}
N -140 770 -120 770 {lab=en_b}
N -80 740 -80 720 {lab=dummy}
N -80 800 -80 880 {lab=vss}
N -80 770 20 770 {lab=vss}
N 20 770 20 880 {lab=vss}
N 60 700 60 770 {lab=en_b}
N 60 770 80 770 {lab=en_b}
N 120 740 120 720 {lab=chg}
N 120 800 120 880 {lab=vss}
N 120 770 220 770 {lab=vss}
N 220 770 220 880 {lab=vss}
N 260 700 260 770 {lab=en_b}
N 260 770 280 770 {lab=en_b}
N 320 740 320 720 {lab=dis}
N 320 800 320 880 {lab=vss}
N 320 770 420 770 {lab=vss}
N 420 770 420 880 {lab=vss}
N 460 700 460 770 {lab=en_b}
N 460 770 480 770 {lab=en_b}
N 520 740 520 720 {lab=bx}
N 520 800 520 880 {lab=vss}
N 520 770 620 770 {lab=vss}
N 620 770 620 880 {lab=vss}
N 660 700 660 770 {lab=en_b}
N 660 770 680 770 {lab=en_b}
N 720 740 720 720 {lab=g_chg}
N 720 800 720 880 {lab=vss}
N 720 770 820 770 {lab=vss}
N 820 770 820 880 {lab=vss}
N 860 700 860 770 {lab=en_b}
N 860 770 880 770 {lab=en_b}
N 920 740 920 720 {lab=g_dis}
N 920 800 920 880 {lab=vss}
N 920 770 1020 770 {lab=vss}
N 1020 770 1020 880 {lab=vss}
C {ipin.sym} -1100 -300 0 0 {name=p1 lab=gate_p}
C {ipin.sym} -1100 -260 0 0 {name=p2 lab=gate_pc}
C {ipin.sym} -1100 -220 0 0 {name=p3 lab=s1}
C {ipin.sym} -1100 -180 0 0 {name=p4 lab=s2}
C {iopin.sym} 1650 -200 0 0 {name=p5 lab=ramp}
C {ipin.sym} -1100 -100 0 0 {name=p6 lab=vm}
C {ipin.sym} -1100 60 0 0 {name=p7 lab=ibias}
C {ipin.sym} -1100 700 0 0 {name=p8 lab=en_h}
C {iopin.sym} -1100 -500 0 1 {name=p9 lab=vdd}
C {iopin.sym} -1100 380 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 620 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 770 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -430 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -300 0 0 {name=M4 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 130 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 260 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -430 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M8 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 130 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 260 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -430 0 0 {name=M11 l=2u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M12 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -430 0 0 {name=M13 l=2u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -300 0 0 {name=M14 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 130 0 1 {name=M15 l=1u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 260 0 1 {name=M16 l=2u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 130 0 0 {name=M17 l=1u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 260 0 0 {name=M18 l=2u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -150 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -150 0 1 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -30 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -30 0 1 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -850 130 0 1 {name=M23 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -850 260 0 1 {name=M24 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 130 0 0 {name=M25 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 260 0 0 {name=M26 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -430 0 0 {name=M27 l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -430 0 0 {name=M28 l=2u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -430 0 0 {name=M29 l=2u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -300 0 0 {name=M30 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M31 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 1 {name=M32 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 260 0 0 {name=M33 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 260 0 0 {name=M34 l=0.5u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 -90 0 1 {name=C1 w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 10 0 0 {name=R1 w=1u l=36u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 620 0 0 {name=M35 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 770 0 0 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 770 0 0 {name=M37 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 770 0 0 {name=M38 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 770 0 0 {name=M39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 770 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 770 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 770 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 770 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} -870 195 0 0 {name=l1 sig_type=std_logic lab=bias_mid}
C {lab_wire.sym} -680 195 0 1 {name=l2 sig_type=std_logic lab=copy_mid}
C {lab_wire.sym} -680 -150 0 1 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -470 -430 0 0 {name=l4 sig_type=std_logic lab=s2}
C {lab_pin.sym} -470 -300 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -470 130 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -470 260 0 0 {name=l7 sig_type=std_logic lab=s2}
C {lab_wire.sym} -430 -365 0 1 {name=l8 sig_type=std_logic lab=pc_mid}
C {lab_wire.sym} -430 -40 0 1 {name=l9 sig_type=std_logic lab=g_chg}
C {lab_wire.sym} -430 195 0 1 {name=l10 sig_type=std_logic lab=nc_mid}
C {lab_pin.sym} -220 -430 0 0 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} -220 -300 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -220 130 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -220 260 0 0 {name=l14 sig_type=std_logic lab=s1}
C {lab_wire.sym} -180 -365 0 1 {name=l15 sig_type=std_logic lab=pd_mid}
C {lab_wire.sym} -180 -40 0 1 {name=l16 sig_type=std_logic lab=g_dis}
C {lab_wire.sym} -180 195 0 1 {name=l17 sig_type=std_logic lab=nd_mid}
C {lab_pin.sym} 60 -430 0 0 {name=l18 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 60 -300 0 0 {name=l19 sig_type=std_logic lab=gate_pc}
C {lab_wire.sym} 100 -365 0 1 {name=l20 sig_type=std_logic lab=feed_mid}
C {lab_wire.sym} 100 -100 0 1 {name=l21 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 140 130 0 1 {name=l22 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 100 195 0 0 {name=l23 sig_type=std_logic lab=dio_mid}
C {lab_pin.sym} 320 130 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 360 195 0 1 {name=l25 sig_type=std_logic lab=dis_mid}
C {lab_pin.sym} 380 -430 0 0 {name=l26 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 380 -300 0 0 {name=l27 sig_type=std_logic lab=gate_pc}
C {lab_wire.sym} 420 -365 0 1 {name=l28 sig_type=std_logic lab=chg_mid}
C {lab_wire.sym} 360 -230 0 0 {name=l29 sig_type=std_logic lab=chg}
C {lab_pin.sym} 340 -150 0 1 {name=l30 sig_type=std_logic lab=g_dis}
C {lab_pin.sym} 200 -150 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -30 0 1 {name=l32 sig_type=std_logic lab=g_chg}
C {lab_pin.sym} 200 -30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 -90 0 0 {name=l34 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 500 -150 0 0 {name=l35 sig_type=std_logic lab=g_chg}
C {lab_pin.sym} 640 -150 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -30 0 0 {name=l37 sig_type=std_logic lab=g_dis}
C {lab_pin.sym} 640 -30 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_wire.sym} 540 -90 0 1 {name=l39 sig_type=std_logic lab=ramp}
C {lab_wire.sym} 450 40 0 0 {name=l40 sig_type=std_logic lab=dis}
C {lab_pin.sym} 880 -430 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1000 -370 0 0 {name=l42 sig_type=std_logic lab=btail}
C {lab_pin.sym} 780 -300 0 0 {name=l43 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 900 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -300 0 0 {name=l45 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1160 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 820 0 0 1 {name=l47 sig_type=std_logic lab=bdio}
C {lab_wire.sym} 1080 50 0 1 {name=l48 sig_type=std_logic lab=bx}
C {lab_wire.sym} 1200 -40 0 1 {name=l49 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1280 -430 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1320 -200 0 1 {name=l51 sig_type=std_logic lab=dummy}
C {lab_pin.sym} -1000 540 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -760 880 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 670 0 1 {name=l54 sig_type=std_logic lab=vbp}
C {lab_wire.sym} -610 700 0 0 {name=l55 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -480 720 0 1 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -280 720 0 1 {name=l57 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} -80 720 0 1 {name=l58 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 120 720 0 1 {name=l59 sig_type=std_logic lab=chg}
C {lab_pin.sym} 320 720 0 1 {name=l60 sig_type=std_logic lab=dis}
C {lab_pin.sym} 520 720 0 1 {name=l61 sig_type=std_logic lab=bx}
C {lab_pin.sym} 720 720 0 1 {name=l62 sig_type=std_logic lab=g_chg}
C {lab_pin.sym} 920 720 0 1 {name=l63 sig_type=std_logic lab=g_dis}
