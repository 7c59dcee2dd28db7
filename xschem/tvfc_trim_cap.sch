v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Timing capacitor C1 with 5-bit trim} -400 -300 0 0 0.4 0.4 {}
T {C1 = Cb + code x Cu from 0.2 pF cap_cmim units: 8.8 pF at code 0, 11.6 pF at code 14, 15.0 pF at code 31, before wiring.} -400 -260 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=ramp}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=trim0_h}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=trim1_h}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=trim2_h}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=trim3_h}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=trim4_h}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=en_h}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p9 lab=vss}
T {loop delay cancellation} -100 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RZ1 w=2u l=3.64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=ramp}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=top}
T {Rz1, 0.50 kOhm, in series with all of C1} 20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 30 0 0 {name=RZ2 w=2u l=6.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 0 0 0 {name=l42 lab=top}
C {lab_pin.sym} -150 60 0 0 {name=l43 lab=base}
T {Rz2, 0.83 kOhm, in series with Cb alone} -130 20 0 0 0.2 0.2 {}
T {The turn is advanced by Rz1 C1 + Rz2 Cb^2 / C1, the typical comparator and latch delay (about 13 ns),} -400 -60 0 0 0.2 0.2 {}
T {so the period loses its 4 td term. Rz2 = 1.65 Rz1 makes the advance flat to 1.5% from code 0 to 31,} -400 -40 0 0 0.2 0.2 {}
T {where Rz1 alone would move it by 65% with C1.} -400 -20 0 0 0.2 0.2 {}
T {base} -100 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CB model=cap_cmim w=11.55u l=11.55u m=44 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=base}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=vss}
T {44 units, so the binding crossings (ff_slow_passives at the fast end, ff_cold at the slow end) keep a step each on the extracted core} 20 90 0 0 0.2 0.2 {}
T {binary bits, switch width scaled with the bit so every bit has the same Ron x C} 200 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C0 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l5 lab=top}
C {lab_pin.sym} 300 130 0 0 {name=l6 lab=b0}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 200 0 0 {name=MS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 200 0 0 {name=l7 lab=trim0_h}
C {lab_pin.sym} 300 170 0 0 {name=ld0 lab=b0}
C {lab_pin.sym} 300 230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 300 200 0 0 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C1 model=cap_cmim w=11.55u l=11.55u m=2 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l10 lab=top}
C {lab_pin.sym} 500 130 0 0 {name=l11 lab=b1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 200 0 0 {name=l12 lab=trim1_h}
C {lab_pin.sym} 500 170 0 0 {name=ld1 lab=b1}
C {lab_pin.sym} 500 230 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=C2 model=cap_cmim w=11.55u l=11.55u m=4 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l15 lab=top}
C {lab_pin.sym} 700 130 0 0 {name=l16 lab=b2}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 200 0 0 {name=MS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 200 0 0 {name=l17 lab=trim2_h}
C {lab_pin.sym} 700 170 0 0 {name=ld2 lab=b2}
C {lab_pin.sym} 700 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C3 model=cap_cmim w=11.55u l=11.55u m=8 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l20 lab=top}
C {lab_pin.sym} 900 130 0 0 {name=l21 lab=b3}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 200 0 0 {name=MS3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 0 {name=l22 lab=trim3_h}
C {lab_pin.sym} 900 170 0 0 {name=ld3 lab=b3}
C {lab_pin.sym} 900 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 900 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=C4 model=cap_cmim w=11.55u l=11.55u m=16 spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l25 lab=top}
C {lab_pin.sym} 1100 130 0 0 {name=l26 lab=b4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 200 0 0 {name=MS4 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 200 0 0 {name=l27 lab=trim4_h}
C {lab_pin.sym} 1100 170 0 0 {name=ld4 lab=b4}
C {lab_pin.sym} 1100 230 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1100 200 0 0 {name=l29 lab=vss}
T {1 kOhm per um at 3 V, 0.24 ns with its unit} 300 250 0 0 0.2 0.2 {}
T {power-down: ramp held at vss} -100 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -50 380 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -70 380 0 0 {name=l30 lab=en_h}
C {lab_pin.sym} -30 350 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -30 380 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -30 410 0 0 {name=l33 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 480 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -70 480 0 0 {name=l34 lab=en_h}
C {lab_pin.sym} -30 450 0 0 {name=l35 lab=en_b}
C {lab_pin.sym} -30 480 0 0 {name=l36 lab=vss}
C {lab_pin.sym} -30 510 0 0 {name=l37 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 480 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 130 480 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 170 450 0 0 {name=l39 lab=ramp}
C {lab_pin.sym} 170 480 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 170 510 0 0 {name=l41 lab=vss}
T {discharges C1 in a few ns so every start begins at 0 V} 200 470 0 0 0.2 0.2 {}
