v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thermistor and reference switches} -400 -460 0 0 0.4 0.4 {}
T {Both switches are off in power-down, so no current flows in the board network.} -400 -420 0 0 0.2 0.2 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=th_sw}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=ref_sw}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=sel_ref_h}
C {ipin.sym} -400 -250 0 0 {name=p4 lab=en_h}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p6 lab=vss}
T {sel_ref_h inverted} -400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -50 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -50 0 0 {name=l1 lab=sel_ref_h}
C {lab_pin.sym} -280 -80 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -280 -50 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -20 0 0 {name=l4 lab=sel_th}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 50 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 50 0 0 {name=l5 lab=sel_ref_h}
C {lab_pin.sym} -280 20 0 0 {name=l6 lab=sel_th}
C {lab_pin.sym} -280 50 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 80 0 0 {name=l8 lab=vss}
T {reference gate: NAND of en_h and sel_ref_h, then inverter} -100 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -50 -50 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -70 -50 0 0 {name=l9 lab=en_h}
C {lab_pin.sym} -30 -80 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -30 -50 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -30 -20 0 0 {name=l12 lab=ref_nand}
C {sg13g2_pr/sg13_hv_pmos.sym} 50 -50 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 30 -50 0 0 {name=l13 lab=sel_ref_h}
C {lab_pin.sym} 70 -80 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 70 -50 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 70 -20 0 0 {name=l16 lab=ref_nand}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 50 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -70 50 0 0 {name=l17 lab=en_h}
C {lab_pin.sym} -30 20 0 0 {name=l18 lab=ref_nand}
C {lab_pin.sym} -30 50 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -30 80 0 0 {name=l20 lab=ref_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 150 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -70 150 0 0 {name=l21 lab=sel_ref_h}
C {lab_pin.sym} -30 120 0 0 {name=l22 lab=ref_mid}
C {lab_pin.sym} -30 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -30 180 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -50 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 130 -50 0 0 {name=l25 lab=ref_nand}
C {lab_pin.sym} 170 -80 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 170 -50 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 170 -20 0 0 {name=l28 lab=ref_gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 50 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 130 50 0 0 {name=l29 lab=ref_nand}
C {lab_pin.sym} 170 20 0 0 {name=l30 lab=ref_gate}
C {lab_pin.sym} 170 50 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 170 80 0 0 {name=l32 lab=vss}
T {thermistor gate: NAND of en_h and sel_th, then inverter} 300 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -50 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 330 -50 0 0 {name=l33 lab=en_h}
C {lab_pin.sym} 370 -80 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 370 -50 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 370 -20 0 0 {name=l36 lab=th_nand}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -50 0 0 {name=MP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -50 0 0 {name=l37 lab=sel_th}
C {lab_pin.sym} 470 -80 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 470 -50 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 470 -20 0 0 {name=l40 lab=th_nand}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 50 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 330 50 0 0 {name=l41 lab=en_h}
C {lab_pin.sym} 370 20 0 0 {name=l42 lab=th_nand}
C {lab_pin.sym} 370 50 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 370 80 0 0 {name=l44 lab=th_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 150 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 330 150 0 0 {name=l45 lab=sel_th}
C {lab_pin.sym} 370 120 0 0 {name=l46 lab=th_mid}
C {lab_pin.sym} 370 150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 370 180 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -50 0 0 {name=MP7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 530 -50 0 0 {name=l49 lab=th_nand}
C {lab_pin.sym} 570 -80 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 570 -50 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 570 -20 0 0 {name=l52 lab=th_gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 50 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 530 50 0 0 {name=l53 lab=th_nand}
C {lab_pin.sym} 570 20 0 0 {name=l54 lab=th_gate}
C {lab_pin.sym} 570 50 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 570 80 0 0 {name=l56 lab=vss}
T {switch pair, equal devices side by side} -100 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 370 0 0 {name=MSW_TH l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -70 370 0 0 {name=l57 lab=th_gate}
C {lab_pin.sym} -30 340 0 0 {name=l58 lab=th_sw}
C {lab_pin.sym} -30 370 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -30 400 0 0 {name=l60 lab=vss}
T {W/L 178: about 15 Ohm at 3.3 V, under 30 Ohm at ss_cold} 10 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 370 0 0 {name=MSW_REF l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 430 370 0 0 {name=l61 lab=ref_gate}
C {lab_pin.sym} 470 340 0 0 {name=l62 lab=ref_sw}
C {lab_pin.sym} 470 370 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 470 400 0 0 {name=l64 lab=vss}
T {drawn as the same device as MSW_TH} 510 360 0 0 0.2 0.2 {}
