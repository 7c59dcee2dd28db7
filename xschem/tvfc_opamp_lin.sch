v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Linearizing op-amp} -640 -560 0 0 0.6 0.6 {}
T {Bias} -440 -470 0 0 0.35 0.35 {}
T {Tail and input pair} -20 -470 0 0 0.35 0.35 {}
T {Output stage} 420 -470 0 0 0.35 0.35 {}
T {Loads} 60 -60 0 0 0.35 0.35 {}
T {Compensation} 310 -230 0 0 0.35 0.35 {}
T {Enable and power-down switches} -640 250 0 0 0.35 0.35 {}
T {bias diode, 5 uA} -370 130 0 0 0.2 0.2 {}
T {1:1 sink into
the PMOS diode} -170 130 0 0 0.2 0.2 {}
T {PMOS bias diode,
one 5 uA unit} -110 -375 0 0 0.2 0.2 {}
T {tail, 10 uA} 190 -375 0 0 0.2 0.2 {}
T {strong inversion keeps gm
low for a small Miller capacitor} 30 -150 0 0 0.2 0.2 {}
T {long for gain,
wide to sit near
the output gate
voltage} 30 130 0 0 0.2 0.2 {}
T {2.6 pF} 355 -145 0 0 0.2 0.2 {}
T {36 kOhm, zero
near 2 MHz for
phase margin} 235 -45 0 0 0.2 0.2 {}
T {wide for gm
at 20 to 50 uA} 470 130 0 0 0.2 0.2 {}
T {70 uA, covers 40 uA
into the network} 530 -375 0 0 0.2 0.2 {}
T {pulls amp_out
low} 730 580 0 0 0.2 0.2 {}
N -640 -400 -180 -400 {lab=vdd}
N -180 -400 -120 -400 {lab=vdd}
N -120 -400 120 -400 {lab=vdd}
N 120 -400 180 -400 {lab=vdd}
N 180 -400 460 -400 {lab=vdd}
N 460 -400 520 -400 {lab=vdd}
N -640 200 -380 200 {lab=vss}
N -380 200 -280 200 {lab=vss}
N -280 200 -180 200 {lab=vss}
N -180 200 -80 200 {lab=vss}
N -80 200 20 200 {lab=vss}
N 20 200 120 200 {lab=vss}
N 120 200 220 200 {lab=vss}
N 220 200 320 200 {lab=vss}
N 320 200 460 200 {lab=vss}
N 460 200 560 200 {lab=vss}
N -640 20 -380 20 {lab=ibias}
N -380 20 -380 40 {lab=ibias}
N -380 40 -380 60 {lab=ibias}
N -420 90 -420 40 {lab=ibias}
N -420 40 -380 40 {lab=ibias}
N -380 20 -240 20 {lab=ibias}
N -240 20 -240 90 {lab=ibias}
N -240 90 -220 90 {lab=ibias}
N -380 120 -380 200 {lab=vss}
N -380 90 -280 90 {lab=vss}
N -280 90 -280 200 {lab=vss}
N -180 120 -180 200 {lab=vss}
N -180 90 -80 90 {lab=vss}
N -80 90 -80 200 {lab=vss}
N -180 60 -180 -280 {lab=pbias}
N -180 -280 -180 -300 {lab=pbias}
N -180 -360 -180 -400 {lab=vdd}
N -180 -330 -120 -330 {lab=vdd}
N -120 -330 -120 -400 {lab=vdd}
N -180 -280 -240 -280 {lab=pbias}
N -240 -280 -240 -330 {lab=pbias}
N -240 -330 -220 -330 {lab=pbias}
N -180 -280 60 -280 {lab=pbias}
N 60 -280 60 -330 {lab=pbias}
N 60 -330 80 -330 {lab=pbias}
N 120 -360 120 -400 {lab=vdd}
N 120 -330 180 -330 {lab=vdd}
N 180 -330 180 -400 {lab=vdd}
N 120 -300 120 -260 {lab=tail}
N 20 -260 80 -260 {lab=tail}
N 80 -260 120 -260 {lab=tail}
N 120 -260 220 -260 {lab=tail}
N 220 -260 280 -260 {lab=tail}
N 20 -230 20 -260 {lab=tail}
N 20 -200 80 -200 {lab=tail}
N 80 -200 80 -260 {lab=tail}
N 20 -170 20 20 {lab=d1}
N 20 20 20 40 {lab=d1}
N 20 40 20 60 {lab=d1}
N 220 -230 220 -260 {lab=tail}
N 220 -200 280 -200 {lab=tail}
N 280 -200 280 -260 {lab=tail}
N 220 -170 220 -140 {lab=n1}
N 220 -140 220 50 {lab=n1}
N 220 50 220 60 {lab=n1}
N -20 90 -20 40 {lab=d1}
N -20 40 20 40 {lab=d1}
N 20 120 20 200 {lab=vss}
N 20 90 120 90 {lab=vss}
N 120 90 120 200 {lab=vss}
N 20 20 160 20 {lab=d1}
N 160 20 160 90 {lab=d1}
N 160 90 180 90 {lab=d1}
N 220 120 220 200 {lab=vss}
N 220 90 320 90 {lab=vss}
N 320 90 320 200 {lab=vss}
N 220 -140 340 -140 {lab=n1}
N 340 -80 340 -50 {lab=cz}
N 340 10 340 30 {lab=out}
N 340 30 460 30 {lab=out}
N 220 50 400 50 {lab=n1}
N 400 50 400 90 {lab=n1}
N 400 90 420 90 {lab=n1}
N 460 120 460 200 {lab=vss}
N 460 90 560 90 {lab=vss}
N 560 90 560 200 {lab=vss}
N 460 -360 460 -400 {lab=vdd}
N 460 -330 520 -330 {lab=vdd}
N 520 -330 520 -400 {lab=vdd}
N 460 -300 460 -200 {lab=out}
N 460 -200 460 30 {lab=out}
N 460 30 460 60 {lab=out}
N 460 -200 640 -200 {lab=out}
N -560 320 -460 320 {lab=vdd}
N -460 320 -400 320 {lab=vdd}
N -400 320 -280 320 {lab=vdd}
N -280 320 -220 320 {lab=vdd}
N -340 640 -280 640 {lab=vss}
N -280 640 -180 640 {lab=vss}
N -180 640 -80 640 {lab=vss}
N -80 640 20 640 {lab=vss}
N 20 640 120 640 {lab=vss}
N 120 640 220 640 {lab=vss}
N 220 640 320 640 {lab=vss}
N 320 640 420 640 {lab=vss}
N 420 640 520 640 {lab=vss}
N 520 640 620 640 {lab=vss}
N 620 640 720 640 {lab=vss}
N 720 640 820 640 {lab=vss}
N -640 470 -500 470 {lab=en_h}
N -500 470 -320 470 {lab=en_h}
N -500 470 -500 400 {lab=en_h}
N -460 370 -460 320 {lab=vdd}
N -460 400 -400 400 {lab=vdd}
N -400 400 -400 320 {lab=vdd}
N -460 430 -460 445 {lab=pbias}
N -320 400 -320 470 {lab=en_h}
N -320 470 -320 540 {lab=en_h}
N -280 370 -280 320 {lab=vdd}
N -280 400 -220 400 {lab=vdd}
N -220 400 -220 320 {lab=vdd}
N -280 430 -280 470 {lab=en_b}
N -280 470 -280 510 {lab=en_b}
N -280 570 -280 640 {lab=vss}
N -280 540 -180 540 {lab=vss}
N -180 540 -180 640 {lab=vss}
N -280 470 -140 470 {lab=en_b}
N -140 470 60 470 {lab=en_b}
N 60 470 260 470 {lab=en_b}
N 260 470 460 470 {lab=en_b}
N 460 470 660 470 {lab=en_b}
N -140 470 -140 540 {lab=en_b}
N -140 540 -120 540 {lab=en_b}
N -80 510 -80 490 {lab=ibias}
N -80 570 -80 640 {lab=vss}
N -80 540 20 540 {lab=vss}
N 20 540 20 640 {lab=vss}
N 60 470 60 540 {lab=en_b}
N 60 540 80 540 {lab=en_b}
N 120 510 120 490 {lab=tail}
N 120 570 120 640 {lab=vss}
N 120 540 220 540 {lab=vss}
N 220 540 220 640 {lab=vss}
N 260 470 260 540 {lab=en_b}
N 260 540 280 540 {lab=en_b}
N 320 510 320 490 {lab=d1}
N 320 570 320 640 {lab=vss}
N 320 540 420 540 {lab=vss}
N 420 540 420 640 {lab=vss}
N 460 470 460 540 {lab=en_b}
N 460 540 480 540 {lab=en_b}
N 520 510 520 490 {lab=n1}
N 520 570 520 640 {lab=vss}
N 520 540 620 540 {lab=vss}
N 620 540 620 640 {lab=vss}
N 660 470 660 540 {lab=en_b}
N 660 540 680 540 {lab=en_b}
N 720 510 720 490 {lab=out}
N 720 570 720 640 {lab=vss}
N 720 540 820 540 {lab=vss}
N 820 540 820 640 {lab=vss}
C {ipin.sym} -640 -240 0 0 {name=p1 lab=inp}
C {ipin.sym} -640 -200 0 0 {name=p2 lab=inn}
C {opin.sym} 640 -200 0 0 {name=p3 lab=out}
C {ipin.sym} -640 20 0 0 {name=p4 lab=ibias}
C {ipin.sym} -640 470 0 0 {name=p5 lab=en_h}
C {iopin.sym} -640 -400 0 1 {name=p6 lab=vdd}
C {iopin.sym} -640 200 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 400 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 540 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 90 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 90 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -330 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -330 0 0 {name=M6 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 90 0 0 {name=M9 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 90 0 0 {name=M10 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 90 0 0 {name=M11 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -330 0 0 {name=M12 l=2u w=56u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 -110 0 1 {name=C1 w=42u l=42u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 340 -20 0 0 {name=R1 w=1u l=140u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -480 400 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 540 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 540 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 540 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 540 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 540 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} -180 -100 0 1 {name=l1 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 170 -260 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_wire.sym} 20 -40 0 1 {name=l4 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 -200 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_wire.sym} 220 -100 0 1 {name=l6 sig_type=std_logic lab=n1}
C {lab_wire.sym} 340 -65 0 1 {name=l7 sig_type=std_logic lab=cz}
C {lab_pin.sym} 420 -330 0 0 {name=l8 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -560 320 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 640 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 445 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {lab_wire.sym} -200 470 0 0 {name=l12 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -80 490 0 1 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 490 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 490 0 1 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 490 0 1 {name=l16 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 490 0 1 {name=l17 sig_type=std_logic lab=out}
