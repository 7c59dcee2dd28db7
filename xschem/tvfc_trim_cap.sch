v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Timing capacitor C1 with 5-bit trim} -600 -500 0 0 0.5 0.5 {}
T {C1 = Cb + code x Cu in 0.2 pF cap_cmim units, 8.8 pF at code 0, 11.6 pF at code 14 and 15.0 pF at code 31 before wiring.} -600 -450 0 0 0.25 0.25 {}
T {ramp held at vss in power-down} -420 -390 0 0 0.3 0.3 {}
T {loop delay cancellation} 40 -390 0 0 0.3 0.3 {}
T {binary bits, switch width scaled with the bit, so every bit has the same Ron x C} 440 -390 0 0 0.3 0.3 {}
T {base capacitor} 3060 -390 0 0 0.3 0.3 {}
T {trim code} -680 130 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 2 0 {name=p1 lab=ramp}
C {ipin.sym} -600 170 0 0 {name=p2 lab=trim0_h}
C {ipin.sym} -600 200 0 0 {name=p3 lab=trim1_h}
C {ipin.sym} -600 230 0 0 {name=p4 lab=trim2_h}
C {ipin.sym} -600 260 0 0 {name=p5 lab=trim3_h}
C {ipin.sym} -600 290 0 0 {name=p6 lab=trim4_h}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=en_h}
C {iopin.sym} -600 -240 2 0 {name=p8 lab=vdd}
C {iopin.sym} -600 100 2 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -270 0 0 {name=RZ1 w=2u l=3.64u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rz1, 0.50 kOhm, in series with all of C1} 230 -290 0 0 0.2 0.2 {}
N 100 -240 100 -180 {lab=top}
N 100 -180 300 -180 {lab=top}
C {lab_wire.sym} 300 -180 0 0 {name=l2 lab=top}
N 300 -180 500 -180 {lab=top}
N 500 -180 1000 -180 {lab=top}
N 1000 -180 1500 -180 {lab=top}
N 1500 -180 2000 -180 {lab=top}
N 2000 -180 2500 -180 {lab=top}
N 2500 -180 3100 -180 {lab=top}
C {sg13g2_pr/rppd.sym} 3100 -150 0 0 {name=RZ2 w=2u l=6.14u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rz2, 0.83 kOhm, in series with Cb alone} 3230 -180 0 0 0.2 0.2 {}
N 3100 -120 3100 -90 {lab=base}
C {lab_pin.sym} 3100 -90 0 0 {name=l13 lab=base}
N 3100 -90 3100 -60 {lab=base}
C {sg13g2_pr/cap_cmim.sym} 3100 -30 0 0 {name=CB model=cap_cmim w=11.55u l=11.55u m=44 spiceprefix=X}
T {44 units, so the binding crossings
(ff_slow_passives at the fast end, ff_cold at the slow end)
keep a step each on the extracted core} 3120 20 0 0 0.2 0.2 {}
N 3100 0 3100 100 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=C0 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
N 500 -120 500 -90 {lab=b0}
C {lab_pin.sym} 500 -90 0 0 {name=l3 lab=b0}
N 500 -90 500 -50 {lab=b0}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -20 0 0 {name=MS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -20 0 0 {name=l4 lab=trim0_h}
T {1 kOhm per um at 3 V,
0.24 ns with its unit} 510 30 0 0 0.2 0.2 {}
N 500 -20 500 10 {lab=vss}
N 500 10 500 100 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=C1 model=cap_cmim w=11.55u l=11.55u m=2 spiceprefix=X}
N 1000 -120 1000 -90 {lab=b1}
C {lab_pin.sym} 1000 -90 0 0 {name=l5 lab=b1}
N 1000 -90 1000 -50 {lab=b1}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -20 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -20 0 0 {name=l6 lab=trim1_h}
N 1000 -20 1000 10 {lab=vss}
N 1000 10 1000 100 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -150 0 0 {name=C2 model=cap_cmim w=11.55u l=11.55u m=4 spiceprefix=X}
N 1500 -120 1500 -90 {lab=b2}
C {lab_pin.sym} 1500 -90 0 0 {name=l7 lab=b2}
N 1500 -90 1500 -50 {lab=b2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -20 0 0 {name=MS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -20 0 0 {name=l8 lab=trim2_h}
N 1500 -20 1500 10 {lab=vss}
N 1500 10 1500 100 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 -150 0 0 {name=C3 model=cap_cmim w=11.55u l=11.55u m=8 spiceprefix=X}
N 2000 -120 2000 -90 {lab=b3}
C {lab_pin.sym} 2000 -90 0 0 {name=l9 lab=b3}
N 2000 -90 2000 -50 {lab=b3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -20 0 0 {name=MS3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -20 0 0 {name=l10 lab=trim3_h}
N 2000 -20 2000 10 {lab=vss}
N 2000 10 2000 100 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 -150 0 0 {name=C4 model=cap_cmim w=11.55u l=11.55u m=16 spiceprefix=X}
N 2500 -120 2500 -90 {lab=b4}
C {lab_pin.sym} 2500 -90 0 0 {name=l11 lab=b4}
N 2500 -90 2500 -50 {lab=b4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -20 0 0 {name=MS4 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -20 0 0 {name=l12 lab=trim4_h}
N 2500 -20 2500 10 {lab=vss}
N 2500 10 2500 100 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -130 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -60 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {discharges C1 in a few ns,
so every start begins at 0 V} -90 -5 0 0 0.2 0.2 {}
N -600 -60 -360 -60 {lab=en_h}
N -360 -60 -360 -130 {lab=en_h}
N -360 -130 -320 -130 {lab=en_h}
N -360 -60 -360 0 {lab=en_h}
N -360 0 -320 0 {lab=en_h}
N -280 -100 -280 -60 {lab=en_b}
N -280 -60 -280 -30 {lab=en_b}
N -280 -60 -200 -60 {lab=en_b}
C {lab_wire.sym} -200 -60 0 0 {name=l1 lab=en_b}
N -200 -60 -140 -60 {lab=en_b}
N -600 -240 -280 -240 {lab=vdd}
N -280 -240 -280 -160 {lab=vdd}
N -280 -130 -280 -160 {lab=vdd}
N -280 0 -280 30 {lab=vss}
N -280 30 -280 100 {lab=vss}
N -100 -60 -100 -30 {lab=vss}
N -100 -30 -100 100 {lab=vss}
N -100 -90 -100 -300 {lab=ramp}
N -600 -300 -100 -300 {lab=ramp}
N -100 -300 100 -300 {lab=ramp}
N -600 100 -280 100 {lab=vss}
N -280 100 -100 100 {lab=vss}
N -100 100 500 100 {lab=vss}
N 500 100 1000 100 {lab=vss}
N 1000 100 1500 100 {lab=vss}
N 1500 100 2000 100 {lab=vss}
N 2000 100 2500 100 {lab=vss}
N 2500 100 3100 100 {lab=vss}
T {The turn is advanced by Rz1 C1 + Rz2 Cb^2 / C1, the typical comparator and latch delay (about 13 ns),
so the period loses its 4 td term. Rz2 = 1.65 Rz1 makes the advance flat to 1.5% from code 0 to 31,
where Rz1 alone would move it by 65% with C1.} 440 160 0 0 0.2 0.2 {}
