v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thermistor and reference switches} -300 -500 0 0 0.5 0.5 {}
T {Both switches are off in power-down, so no current flows in the board network.} -300 -450 0 0 0.25 0.25 {}
T {reference gate, NAND of en_h and sel_ref_h, then inverter} -60 -400 0 0 0.3 0.3 {}
T {sel_ref_h inverted} 600 -400 0 0 0.3 0.3 {}
T {thermistor gate, NAND of en_h and sel_th, then inverter} 820 -400 0 0 0.3 0.3 {}
T {switch pair, equal devices side by side} 1420 -400 0 0 0.3 0.3 {}
C {iopin.sym} 2000 -260 0 0 {name=p1 lab=th_sw}
C {iopin.sym} 2000 -200 0 0 {name=p2 lab=ref_sw}
C {ipin.sym} -300 120 0 0 {name=p3 lab=sel_ref_h}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=en_h}
C {iopin.sym} -300 -340 2 0 {name=p5 lab=vdd}
C {iopin.sym} -300 300 2 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -200 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 0 {name=l5 lab=sel_ref_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l1 lab=sel_ref_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 0 2 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=ref_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -200 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -60 2 0 {name=l4 lab=ref_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -200 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -200 0 0 {name=l6 lab=en_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -200 0 0 {name=MP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l7 lab=en_h}
C {lab_pin.sym} 980 0 2 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 120 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 60 0 0 {name=l9 lab=th_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -200 0 0 {name=MP7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 120 0 0 {name=MSW_TH l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W/L 178, about 15 Ohm at 3.3 V
and under 30 Ohm at ss_cold} 1470 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 120 0 0 {name=MSW_REF l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 120 0 0 {name=l10 lab=ref_gate}
T {drawn as the same device as MSW_TH} 1730 170 0 0 0.2 0.2 {}
N -300 -60 -100 -60 {lab=en_h}
N -100 -60 -100 -200 {lab=en_h}
N -100 -200 -20 -200 {lab=en_h}
N -100 -60 -100 0 {lab=en_h}
N -100 0 -20 0 {lab=en_h}
N -300 120 -20 120 {lab=sel_ref_h}
N 20 -170 20 -100 {lab=ref_nand}
N 220 -170 220 -100 {lab=ref_nand}
N 20 -100 120 -100 {lab=ref_nand}
C {lab_wire.sym} 120 -100 0 0 {name=l11 lab=ref_nand}
N 120 -100 220 -100 {lab=ref_nand}
N 20 -100 20 -30 {lab=ref_nand}
N 20 0 100 0 {lab=vss}
N 20 30 20 60 {lab=ref_mid}
N 20 60 20 90 {lab=ref_mid}
N 220 -100 340 -100 {lab=ref_nand}
N 340 -100 340 -200 {lab=ref_nand}
N 340 -200 400 -200 {lab=ref_nand}
N 340 -100 340 0 {lab=ref_nand}
N 340 0 400 0 {lab=ref_nand}
N 440 -170 440 -100 {lab=ref_gate}
N 440 -100 440 -60 {lab=ref_gate}
N 440 -60 440 -30 {lab=ref_gate}
N 440 -60 500 -60 {lab=ref_gate}
N 620 -200 660 -200 {lab=sel_ref_h}
N 620 -200 620 -100 {lab=sel_ref_h}
N 620 -100 620 0 {lab=sel_ref_h}
N 620 0 660 0 {lab=sel_ref_h}
N 700 -170 700 -100 {lab=sel_th}
N 700 -100 700 -30 {lab=sel_th}
N 700 -100 750 -100 {lab=sel_th}
C {lab_wire.sym} 750 -100 0 0 {name=l12 lab=sel_th}
N 750 -100 800 -100 {lab=sel_th}
N 800 -100 800 -200 {lab=sel_th}
N 800 -200 860 -200 {lab=sel_th}
N 800 -100 800 120 {lab=sel_th}
N 800 120 860 120 {lab=sel_th}
N 900 -170 900 -100 {lab=th_nand}
N 1100 -170 1100 -100 {lab=th_nand}
N 900 -100 1000 -100 {lab=th_nand}
C {lab_wire.sym} 1000 -100 0 0 {name=l13 lab=th_nand}
N 1000 -100 1100 -100 {lab=th_nand}
N 900 -100 900 -30 {lab=th_nand}
N 900 0 980 0 {lab=vss}
N 900 30 900 60 {lab=th_mid}
N 900 60 900 90 {lab=th_mid}
N 1100 -100 1200 -100 {lab=th_nand}
N 1200 -100 1200 -200 {lab=th_nand}
N 1200 -200 1240 -200 {lab=th_nand}
N 1200 -100 1200 0 {lab=th_nand}
N 1200 0 1240 0 {lab=th_nand}
N 1280 -170 1280 -100 {lab=th_gate}
N 1280 -100 1280 -30 {lab=th_gate}
N 1280 -100 1330 -100 {lab=th_gate}
C {lab_wire.sym} 1330 -100 0 0 {name=l14 lab=th_gate}
N 1330 -100 1380 -100 {lab=th_gate}
N 1380 -100 1380 120 {lab=th_gate}
N 1380 120 1420 120 {lab=th_gate}
N 1460 90 1460 -260 {lab=th_sw}
N 1460 -260 2000 -260 {lab=th_sw}
N 1720 90 1720 -200 {lab=ref_sw}
N 1720 -200 2000 -200 {lab=ref_sw}
N 20 -200 20 -230 {lab=vdd}
N 20 -230 20 -340 {lab=vdd}
N 220 -200 220 -230 {lab=vdd}
N 220 -230 220 -340 {lab=vdd}
N 440 -200 440 -230 {lab=vdd}
N 440 -230 440 -340 {lab=vdd}
N 700 -200 700 -230 {lab=vdd}
N 700 -230 700 -340 {lab=vdd}
N 900 -200 900 -230 {lab=vdd}
N 900 -230 900 -340 {lab=vdd}
N 1100 -200 1100 -230 {lab=vdd}
N 1100 -230 1100 -340 {lab=vdd}
N 1280 -200 1280 -230 {lab=vdd}
N 1280 -230 1280 -340 {lab=vdd}
N -300 -340 20 -340 {lab=vdd}
N 20 -340 220 -340 {lab=vdd}
N 220 -340 440 -340 {lab=vdd}
N 440 -340 700 -340 {lab=vdd}
N 700 -340 900 -340 {lab=vdd}
N 900 -340 1100 -340 {lab=vdd}
N 1100 -340 1280 -340 {lab=vdd}
N 20 120 20 150 {lab=vss}
N 20 150 20 300 {lab=vss}
N 440 0 440 30 {lab=vss}
N 440 30 440 300 {lab=vss}
N 700 0 700 30 {lab=vss}
N 700 30 700 300 {lab=vss}
N 900 120 900 150 {lab=vss}
N 900 150 900 300 {lab=vss}
N 1280 0 1280 30 {lab=vss}
N 1280 30 1280 300 {lab=vss}
N 1460 120 1460 150 {lab=vss}
N 1460 150 1460 300 {lab=vss}
N 1720 120 1720 150 {lab=vss}
N 1720 150 1720 300 {lab=vss}
N -300 300 20 300 {lab=vss}
N 20 300 440 300 {lab=vss}
N 440 300 700 300 {lab=vss}
N 700 300 900 300 {lab=vss}
N 900 300 1280 300 {lab=vss}
N 1280 300 1460 300 {lab=vss}
N 1460 300 1720 300 {lab=vss}
