v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power switch of the calibration logic, vdd_core to vdd_logic} -160 -420 0 0 0.5 0.5 {}
T {input inverter} -60 -360 0 0 0.3 0.3 {}
T {RC delay, about 30 ns} 240 -360 0 0 0.3 0.3 {}
T {pd_logic: rises with pd, falls late} 540 -360 0 0 0.3 0.3 {}
T {gate_h: rises late, falls with pd} 940 -360 0 0 0.3 0.3 {}
T {header and rail discharge} 1340 -360 0 0 0.3 0.3 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=pd}
C {opin.sym} 880 -40 0 0 {name=p2 lab=pd_logic}
C {iopin.sym} 1640 -40 0 0 {name=p3 lab=vdd_logic}
C {iopin.sym} -160 -300 2 0 {name=p4 lab=vdd_core}
C {iopin.sym} -160 300 2 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core devices: about 10 nA
of leakage at ff_hot in all} -120 130 0 0 0.2 0.2 {}
N -160 0 -60 0 {lab=pd}
N -60 0 -60 -80 {lab=pd}
N -60 -80 -20 -80 {lab=pd}
N -60 0 -60 80 {lab=pd}
N -60 80 -20 80 {lab=pd}
N 20 -50 20 0 {lab=pdb}
N 20 0 20 50 {lab=pdb}
N 20 0 300 0 {lab=pdb}
C {lab_wire.sym} 160 0 0 0 {name=l1 lab=pdb}
N 300 0 300 60 {lab=pdb}
C {sg13g2_pr/rppd.sym} 300 90 0 0 {name=R1 w=1u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kOhm} 320 80 0 0 0.2 0.2 {}
N 300 120 300 160 {lab=pdb_rc}
C {sg13g2_pr/cap_cmim.sym} 300 190 0 0 {name=C1 w=32u l=32u m=1 model=cap_cmim spiceprefix=X}
T {1.5 pF} 320 180 0 0 0.2 0.2 {}
N 300 140 400 140 {lab=pdb_rc}
C {lab_wire.sym} 400 140 0 0 {name=l2 lab=pdb_rc}
N 300 220 300 300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l3 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -120 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -120 0 0 {name=l4 lab=pdb_rc}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=l5 lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 130 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 0 {name=l6 lab=pdb_rc}
N 620 -150 620 -300 {lab=vdd_core}
N 620 -120 620 -150 {lab=vdd_core}
N 780 -150 780 -300 {lab=vdd_core}
N 780 -120 780 -150 {lab=vdd_core}
N 620 -90 620 -40 {lab=pd_logic}
N 780 -90 780 -40 {lab=pd_logic}
N 620 -40 780 -40 {lab=pd_logic}
N 780 -40 880 -40 {lab=pd_logic}
N 620 -40 620 10 {lab=pd_logic}
N 620 70 620 100 {lab=n1}
C {lab_wire.sym} 620 85 0 0 {name=l7 lab=n1}
N 620 40 680 40 {lab=vss}
C {lab_pin.sym} 680 40 2 0 {name=l8 lab=vss}
N 620 130 620 160 {lab=vss}
N 620 160 620 300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l9 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=l10 lab=pdb_rc}
T {series pair twice as wide} 1040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 40 0 0 {name=l11 lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 40 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 40 0 0 {name=l12 lab=pdb_rc}
N 1020 -230 1020 -300 {lab=vdd_core}
N 1020 -200 1020 -230 {lab=vdd_core}
N 1020 -170 1020 -150 {lab=n2}
C {lab_wire.sym} 1020 -160 0 0 {name=l15 lab=n2}
N 1020 -120 1080 -120 {lab=vdd_core}
C {lab_pin.sym} 1080 -120 2 0 {name=l13 lab=vdd_core}
N 1020 -90 1020 -40 {lab=gate_h}
N 1020 -40 1020 10 {lab=gate_h}
N 1020 -40 1180 -40 {lab=gate_h}
N 1180 -40 1180 10 {lab=gate_h}
N 1180 -40 1340 -40 {lab=gate_h}
C {lab_wire.sym} 1260 -40 0 0 {name=l14 lab=gate_h}
N 1020 40 1020 70 {lab=vss}
N 1020 70 1020 300 {lab=vss}
N 1180 40 1180 70 {lab=vss}
N 1180 70 1180 300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=M11 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header: 2 mV drop at 50 uA;
0.16 uA off at ff_hot} 1440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the rail at vss
while the header is off} 1440 130 0 0 0.2 0.2 {}
N 1340 -40 1340 -120 {lab=gate_h}
N 1340 -120 1380 -120 {lab=gate_h}
N 1340 -40 1340 100 {lab=gate_h}
N 1340 100 1380 100 {lab=gate_h}
N 1420 -150 1420 -300 {lab=vdd_core}
N 1420 -120 1420 -150 {lab=vdd_core}
N 1420 -90 1420 -40 {lab=vdd_logic}
N 1420 -40 1420 70 {lab=vdd_logic}
N 1420 -40 1640 -40 {lab=vdd_logic}
N 1420 100 1420 130 {lab=vss}
N 1420 130 1420 300 {lab=vss}
N 20 -80 20 -110 {lab=vdd_core}
N 20 -110 20 -300 {lab=vdd_core}
N 20 80 20 110 {lab=vss}
N 20 110 20 300 {lab=vss}
N -160 -300 20 -300 {lab=vdd_core}
N 20 -300 620 -300 {lab=vdd_core}
N 620 -300 780 -300 {lab=vdd_core}
N 780 -300 1020 -300 {lab=vdd_core}
N 1020 -300 1420 -300 {lab=vdd_core}
N -160 300 20 300 {lab=vss}
N 20 300 300 300 {lab=vss}
N 300 300 620 300 {lab=vss}
N 620 300 1020 300 {lab=vss}
N 1020 300 1180 300 {lab=vss}
N 1180 300 1420 300 {lab=vss}
