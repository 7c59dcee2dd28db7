v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Voltage-to-current converter} -900 -580 0 0 0.6 0.6 {}
T {Cascode bias} -540 -470 0 0 0.35 0.35 {}
T {Input pair and loads} -240 -470 0 0 0.35 0.35 {}
T {Reference and cascode} 320 -470 0 0 0.35 0.35 {}
T {Rs} 940 -230 0 0 0.35 0.35 {}
T {Bias} -760 410 0 0 0.35 0.35 {}
T {Compensation} 130 -180 0 0 0.35 0.35 {}
T {Enable and power-down switches} -900 760 0 0 0.35 0.35 {}
T {bias diode, 5 uA} -670 615 0 0 0.2 0.2 {}
T {cascode bias
sink, 5 uA} -420 615 0 0 0.2 0.2 {}
T {cascode replica at
full-scale density} -330 -245 0 0 0.2 0.2 {}
T {triode, leaves about
0.2 V across the
reference} -330 -375 0 0 0.2 0.2 {}
T {near the
reference gate
voltage} -210 -285 0 0 0.2 0.2 {}
T {weak inversion
keeps the tail
headroom at
1.1 V in} -210 445 0 0 0.2 0.2 {}
T {tail, one bias
unit, 5 uA} 10 615 0 0 0.2 0.2 {}
T {8 units of 32/2 um, long
for mirror matching,
0.2 V drop at 53 uA} 520 -375 0 0 0.2 0.2 {}
T {8 units of 16/1 um} 520 -230 0 0 0.2 0.2 {}
T {5.3 kOhm} 330 -60 0 0 0.2 0.2 {}
T {1.35 pF} 260 60 0 0 0.2 0.2 {}
T {ten equal 5 kOhm segments} 985 -222 0 0 0.2 0.2 {}
N -900 -400 -430 -400 {lab=vdd}
N -430 -400 -340 -400 {lab=vdd}
N -340 -400 -180 -400 {lab=vdd}
N -180 -400 -120 -400 {lab=vdd}
N -120 -400 120 -400 {lab=vdd}
N 120 -400 180 -400 {lab=vdd}
N 180 -400 420 -400 {lab=vdd}
N 420 -400 510 -400 {lab=vdd}
N -900 680 -680 680 {lab=vss}
N -680 680 -580 680 {lab=vss}
N -580 680 -430 680 {lab=vss}
N -430 680 -330 680 {lab=vss}
N -330 680 -220 680 {lab=vss}
N -220 680 0 680 {lab=vss}
N 0 680 100 680 {lab=vss}
N 100 680 220 680 {lab=vss}
N 220 680 960 680 {lab=vss}
N -900 500 -680 500 {lab=ibias}
N -680 500 -680 520 {lab=ibias}
N -680 520 -680 540 {lab=ibias}
N -720 570 -720 520 {lab=ibias}
N -720 520 -680 520 {lab=ibias}
N -680 500 -490 500 {lab=ibias}
N -490 500 -490 570 {lab=ibias}
N -490 570 -470 570 {lab=ibias}
N -680 600 -680 680 {lab=vss}
N -680 570 -580 570 {lab=vss}
N -580 570 -580 680 {lab=vss}
N -430 600 -430 680 {lab=vss}
N -430 570 -330 570 {lab=vss}
N -330 570 -330 680 {lab=vss}
N -430 540 -430 -150 {lab=gate_pc}
N -430 -150 -430 -170 {lab=gate_pc}
N -430 -150 -490 -150 {lab=gate_pc}
N -490 -150 -490 -200 {lab=gate_pc}
N -490 -200 -470 -200 {lab=gate_pc}
N -490 -200 -490 -330 {lab=gate_pc}
N -490 -330 -470 -330 {lab=gate_pc}
N -430 -200 -340 -200 {lab=vdd}
N -340 -200 -340 -330 {lab=vdd}
N -430 -360 -430 -400 {lab=vdd}
N -430 -330 -340 -330 {lab=vdd}
N -340 -330 -340 -400 {lab=vdd}
N -430 -300 -430 -230 {lab=pc_mid}
N -120 -360 -120 -400 {lab=vdd}
N -120 -330 -180 -330 {lab=vdd}
N -180 -330 -180 -400 {lab=vdd}
N -120 -300 -120 -280 {lab=d1}
N -120 -280 -120 370 {lab=d1}
N -120 -280 -40 -280 {lab=d1}
N -40 -280 -40 -330 {lab=d1}
N -80 -330 -40 -330 {lab=d1}
N -40 -330 80 -330 {lab=d1}
N 120 -360 120 -400 {lab=vdd}
N 120 -330 180 -330 {lab=vdd}
N 180 -330 180 -400 {lab=vdd}
N 120 -300 120 -260 {lab=gate_p}
N 120 -260 120 110 {lab=gate_p}
N 120 110 120 370 {lab=gate_p}
N -120 400 -220 400 {lab=vss}
N -220 400 -220 680 {lab=vss}
N -120 430 -120 470 {lab=tail}
N 120 400 220 400 {lab=vss}
N 220 400 220 680 {lab=vss}
N 120 430 120 470 {lab=tail}
N -120 470 0 470 {lab=tail}
N 0 470 120 470 {lab=tail}
N 0 540 0 470 {lab=tail}
N 0 600 0 680 {lab=vss}
N 0 570 100 570 {lab=vss}
N 100 570 100 680 {lab=vss}
N 120 -260 360 -260 {lab=gate_p}
N 360 -260 360 -330 {lab=gate_p}
N 360 -330 380 -330 {lab=gate_p}
N 420 -360 420 -400 {lab=vdd}
N 420 -330 510 -330 {lab=vdd}
N 510 -330 510 -400 {lab=vdd}
N 420 -300 420 -230 {lab=ref}
N 420 -200 510 -200 {lab=vdd}
N 510 -200 510 -330 {lab=vdd}
N 420 -170 420 -150 {lab=vs}
N 420 -150 420 -130 {lab=vs}
N 420 -130 240 -130 {lab=vs}
N 240 -130 240 -80 {lab=vs}
N 420 -150 960 -150 {lab=vs}
N 960 -150 1100 -150 {lab=vs}
N 960 -150 960 -130 {lab=vs}
N 240 -20 240 20 {lab=cz}
N 240 80 240 110 {lab=gate_p}
N 240 110 120 110 {lab=gate_p}
N 960 -70 960 -50 {lab=rs1}
N 960 10 960 30 {lab=rs2}
N 960 90 960 110 {lab=rs3}
N 960 170 960 190 {lab=rs4}
N 960 250 960 270 {lab=rs5}
N 960 330 960 350 {lab=rs6}
N 960 410 960 430 {lab=rs7}
N 960 490 960 510 {lab=rs8}
N 960 570 960 590 {lab=rs9}
N 960 650 960 680 {lab=vss}
N -800 820 -680 820 {lab=vdd}
N -680 820 -620 820 {lab=vdd}
N -620 820 -480 820 {lab=vdd}
N -480 820 -420 820 {lab=vdd}
N -420 820 -280 820 {lab=vdd}
N -280 820 -220 820 {lab=vdd}
N -220 820 20 820 {lab=vdd}
N 20 820 80 820 {lab=vdd}
N -100 1140 20 1140 {lab=vss}
N 20 1140 120 1140 {lab=vss}
N 120 1140 220 1140 {lab=vss}
N 220 1140 320 1140 {lab=vss}
N -900 980 -740 980 {lab=en_h}
N -740 980 -540 980 {lab=en_h}
N -540 980 -340 980 {lab=en_h}
N -340 980 -20 980 {lab=en_h}
N -740 980 -740 900 {lab=en_h}
N -740 900 -720 900 {lab=en_h}
N -680 870 -680 820 {lab=vdd}
N -680 900 -620 900 {lab=vdd}
N -620 900 -620 820 {lab=vdd}
N -680 930 -680 950 {lab=gate_p}
N -540 980 -540 900 {lab=en_h}
N -540 900 -520 900 {lab=en_h}
N -480 870 -480 820 {lab=vdd}
N -480 900 -420 900 {lab=vdd}
N -420 900 -420 820 {lab=vdd}
N -480 930 -480 950 {lab=gate_pc}
N -340 980 -340 900 {lab=en_h}
N -340 900 -320 900 {lab=en_h}
N -280 870 -280 820 {lab=vdd}
N -280 900 -220 900 {lab=vdd}
N -220 900 -220 820 {lab=vdd}
N -280 930 -280 950 {lab=d1}
N -20 900 -20 980 {lab=en_h}
N -20 980 -20 1040 {lab=en_h}
N 20 870 20 820 {lab=vdd}
N 20 900 80 900 {lab=vdd}
N 80 900 80 820 {lab=vdd}
N 20 930 20 980 {lab=en_b}
N 20 980 20 1010 {lab=en_b}
N 20 1070 20 1140 {lab=vss}
N 20 1040 120 1040 {lab=vss}
N 120 1040 120 1140 {lab=vss}
N 20 980 160 980 {lab=en_b}
N 160 980 160 1040 {lab=en_b}
N 160 1040 180 1040 {lab=en_b}
N 220 1010 220 990 {lab=ibias}
N 220 1070 220 1140 {lab=vss}
N 220 1040 320 1040 {lab=vss}
N 320 1040 320 1140 {lab=vss}
C {ipin.sym} -900 -250 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -200 0 0 {name=p2 lab=inn}
C {opin.sym} 1100 -150 0 0 {name=p3 lab=vs}
C {opin.sym} 1100 -300 0 0 {name=p4 lab=gate_p}
C {opin.sym} 1100 -250 0 0 {name=p5 lab=gate_pc}
C {ipin.sym} -900 500 0 0 {name=p6 lab=ibias}
C {ipin.sym} -900 980 0 0 {name=p7 lab=en_h}
C {iopin.sym} -900 -400 0 1 {name=p8 lab=vdd}
C {iopin.sym} -900 680 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 570 0 0 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 570 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 400 0 1 {name=M5 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=M6 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -330 0 1 {name=M7 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -330 0 0 {name=M8 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -330 0 0 {name=M9 l=2u w=256u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M10 l=1u w=128u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 570 0 0 {name=M11 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -330 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -200 0 0 {name=M13 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 900 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 900 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 900 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1040 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 50 2 0 {name=C1 w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 240 -50 2 1 {name=R11 w=1u l=20u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 960 -100 0 0 {name=R1 w=2u l=38.42u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 960 -20 0 0 {name=R2 w=2u l=38.42u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 960 60 0 0 {name=R3 w=2u l=38.42u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 960 140 0 0 {name=R4 w=2u l=38.42u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 960 220 0 0 {name=R5 w=2u l=38.42u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 960 300 0 0 {name=R6 w=2u l=38.42u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 960 380 0 0 {name=R7 w=2u l=38.42u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 960 460 0 0 {name=R8 w=2u l=38.42u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 960 540 0 0 {name=R9 w=2u l=38.42u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 960 620 0 0 {name=R10 w=2u l=38.42u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_wire.sym} -430 200 0 1 {name=l1 sig_type=std_logic lab=gate_pc}
C {lab_wire.sym} -430 -265 0 1 {name=l2 sig_type=std_logic lab=pc_mid}
C {lab_wire.sym} -120 100 0 1 {name=l3 sig_type=std_logic lab=d1}
C {lab_wire.sym} 120 200 0 1 {name=l4 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -80 400 0 1 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 80 400 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_wire.sym} 60 470 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -40 570 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 420 -265 0 1 {name=l9 sig_type=std_logic lab=ref}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=gate_pc}
C {lab_wire.sym} 240 0 0 0 {name=l11 sig_type=std_logic lab=cz}
C {lab_wire.sym} 960 -60 0 0 {name=l12 sig_type=std_logic lab=rs1}
C {lab_wire.sym} 960 20 0 0 {name=l13 sig_type=std_logic lab=rs2}
C {lab_wire.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=rs3}
C {lab_wire.sym} 960 180 0 0 {name=l15 sig_type=std_logic lab=rs4}
C {lab_wire.sym} 960 260 0 0 {name=l16 sig_type=std_logic lab=rs5}
C {lab_wire.sym} 960 340 0 0 {name=l17 sig_type=std_logic lab=rs6}
C {lab_wire.sym} 960 420 0 0 {name=l18 sig_type=std_logic lab=rs7}
C {lab_wire.sym} 960 500 0 0 {name=l19 sig_type=std_logic lab=rs8}
C {lab_wire.sym} 960 580 0 0 {name=l20 sig_type=std_logic lab=rs9}
C {lab_pin.sym} -800 820 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1140 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 950 0 1 {name=l23 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -480 950 0 1 {name=l24 sig_type=std_logic lab=gate_pc}
C {lab_pin.sym} -280 950 0 1 {name=l25 sig_type=std_logic lab=d1}
C {lab_wire.sym} 90 980 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 990 0 1 {name=l27 sig_type=std_logic lab=ibias}
