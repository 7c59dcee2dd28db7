v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator latch and switch drivers} -600 -580 0 0 0.5 0.5 {}
T {enable inverter} -480 -480 0 0 0.3 0.3 {}
T {qb, NOR of set, enb and q} -180 -480 0 0 0.3 0.3 {}
T {q, low on reset with en_h or on qb} 470 -480 0 0 0.3 0.3 {}
T {predriver} 940 -480 0 0 0.3 0.3 {}
T {s1 driver} 1180 -480 0 0 0.3 0.3 {}
T {always-on pass gate, matches the predriver delay} 1400 -480 0 0 0.3 0.3 {}
T {s2 driver} 1840 -480 0 0 0.3 0.3 {}
T {osc buffer} 2080 -480 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=set}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=reset}
C {ipin.sym} -600 20 0 0 {name=p3 lab=en_h}
C {opin.sym} 2400 -140 0 0 {name=p4 lab=s1}
C {opin.sym} 2400 -100 0 0 {name=p5 lab=s2}
C {opin.sym} 2400 20 0 0 {name=p6 lab=osc}
C {iopin.sym} -600 -420 2 0 {name=p7 lab=vdd}
C {iopin.sym} -600 340 2 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -60 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -600 20 -460 20 {lab=en_h}
N -460 20 -460 -60 {lab=en_h}
N -460 -60 -420 -60 {lab=en_h}
N -460 20 -460 100 {lab=en_h}
N -460 100 -420 100 {lab=en_h}
N -380 -30 -380 20 {lab=enb}
N -380 20 -380 70 {lab=enb}
N -380 20 -300 20 {lab=enb}
C {lab_wire.sym} -300 20 0 0 {name=l1 lab=enb}
N -300 20 -200 20 {lab=enb}
N -200 20 -200 -180 {lab=enb}
N -200 -180 -140 -180 {lab=enb}
N -200 20 -200 100 {lab=enb}
N -200 100 -140 100 {lab=enb}
N -380 -60 -380 -90 {lab=vdd}
N -380 -90 -380 -420 {lab=vdd}
N -380 100 -380 130 {lab=vss}
N -380 130 -380 340 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -300 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -300 0 0 {name=l2 lab=set}
T {three in series} -90 -255 0 0 0.2 0.2 {}
N -100 -300 -100 -330 {lab=vdd}
N -100 -330 -100 -420 {lab=vdd}
N -100 -270 -100 -240 {lab=y1}
C {lab_pin.sym} -100 -240 0 0 {name=l3 lab=y1}
N -100 -240 -100 -210 {lab=y1}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -180 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -100 -180 -20 -180 {lab=vdd}
C {lab_pin.sym} -20 -180 2 0 {name=l4 lab=vdd}
N -100 -150 -100 -120 {lab=y2}
C {lab_pin.sym} -100 -120 0 0 {name=l5 lab=y2}
N -100 -120 -100 -90 {lab=y2}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -60 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -60 0 0 {name=l6 lab=q}
N -100 -60 -20 -60 {lab=vdd}
C {lab_pin.sym} -20 -60 2 0 {name=l7 lab=vdd}
N -100 -30 -100 20 {lab=qb}
N -100 20 -100 70 {lab=qb}
N -100 20 100 20 {lab=qb}
N 100 20 100 70 {lab=qb}
N 100 20 300 20 {lab=qb}
N 300 20 300 70 {lab=qb}
N 300 20 380 20 {lab=qb}
C {lab_wire.sym} 380 20 0 0 {name=l8 lab=qb}
N 380 20 460 20 {lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 100 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 100 0 0 {name=l9 lab=set}
T {set pulls qb down} 110 145 0 0 0.2 0.2 {}
N 100 100 100 130 {lab=vss}
N 100 130 100 340 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 100 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down forces qb low} -90 145 0 0 0.2 0.2 {}
N -100 100 -100 130 {lab=vss}
N -100 130 -100 340 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 100 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 100 0 0 {name=l10 lab=q}
N 300 100 300 130 {lab=vss}
N 300 130 300 340 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -300 0 0 {name=M9 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -300 0 0 {name=l11 lab=reset}
N 560 -300 560 -330 {lab=vdd}
N 560 -330 560 -420 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -300 0 0 {name=M10 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -300 0 0 {name=l12 lab=en_h}
N 760 -300 760 -330 {lab=vdd}
N 760 -330 760 -420 {lab=vdd}
N 560 -270 560 -240 {lab=z1}
N 560 -240 560 -210 {lab=z1}
N 560 -240 660 -240 {lab=z1}
C {lab_wire.sym} 660 -240 0 0 {name=l13 lab=z1}
N 660 -240 760 -240 {lab=z1}
N 760 -270 760 -240 {lab=z1}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -180 0 0 {name=M11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 560 -180 640 -180 {lab=vdd}
C {lab_pin.sym} 640 -180 2 0 {name=l14 lab=vdd}
N 460 20 460 -180 {lab=qb}
N 460 -180 520 -180 {lab=qb}
N 460 20 460 100 {lab=qb}
N 460 100 520 100 {lab=qb}
N 560 -150 560 20 {lab=q}
N 560 20 560 70 {lab=q}
N 560 20 660 20 {lab=q}
C {lab_wire.sym} 660 20 0 0 {name=l15 lab=q}
N 660 20 760 20 {lab=q}
N 760 20 760 70 {lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 100 0 0 {name=M12 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 100 0 0 {name=l16 lab=reset}
T {reset pulls q down} 770 145 0 0 0.2 0.2 {}
N 760 100 840 100 {lab=vss}
C {lab_pin.sym} 840 100 2 0 {name=l17 lab=vss}
N 760 130 760 160 {lab=z2}
C {lab_pin.sym} 760 160 0 0 {name=l18 lab=z2}
N 760 160 760 190 {lab=z2}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 220 0 0 {name=M13 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l19 lab=en_h}
N 760 220 760 250 {lab=vss}
N 760 250 760 340 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 100 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 100 560 130 {lab=vss}
N 560 130 560 340 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -60 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 760 20 940 20 {lab=q}
N 940 20 940 -60 {lab=q}
N 940 -60 980 -60 {lab=q}
N 940 20 940 100 {lab=q}
N 940 100 980 100 {lab=q}
N 1020 -60 1020 -90 {lab=vdd}
N 1020 -90 1020 -420 {lab=vdd}
N 1020 100 1020 130 {lab=vss}
N 1020 130 1020 340 {lab=vss}
N 1020 -30 1020 20 {lab=x}
N 1020 20 1020 70 {lab=x}
N 1020 20 1100 20 {lab=x}
C {lab_wire.sym} 1100 20 0 0 {name=l20 lab=x}
N 1100 20 1180 20 {lab=x}
N 1180 20 1180 -60 {lab=x}
N 1180 -60 1220 -60 {lab=x}
N 1180 20 1180 100 {lab=x}
N 1180 100 1220 100 {lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -60 0 0 {name=M17 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {30 fF of switch gates} 1270 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 100 0 0 {name=M18 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1260 -60 1260 -90 {lab=vdd}
N 1260 -90 1260 -420 {lab=vdd}
N 1260 100 1260 130 {lab=vss}
N 1260 130 1260 340 {lab=vss}
N 1260 -30 1260 20 {lab=s1}
N 1260 20 1260 70 {lab=s1}
N 1260 20 1340 20 {lab=s1}
C {lab_pin.sym} 1340 20 2 0 {name=l21 lab=s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 60 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 60 0 0 {name=l22 lab=vdd}
N 1460 60 1540 60 {lab=vss}
C {lab_pin.sym} 1540 60 2 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 60 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 60 0 0 {name=l24 lab=vss}
N 1700 60 1780 60 {lab=vdd}
C {lab_pin.sym} 1780 60 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l26 lab=q}
N 1460 0 1460 30 {lab=q}
N 1460 0 1700 0 {lab=q}
N 1700 0 1700 30 {lab=q}
N 1460 90 1460 120 {lab=qd}
N 1460 120 1700 120 {lab=qd}
N 1700 90 1700 120 {lab=qd}
N 1700 120 1770 120 {lab=qd}
C {lab_wire.sym} 1770 120 0 0 {name=l27 lab=qd}
N 1770 120 1840 120 {lab=qd}
N 1840 120 1840 100 {lab=qd}
N 1840 100 1880 100 {lab=qd}
N 1840 100 1840 -60 {lab=qd}
N 1840 -60 1880 -60 {lab=qd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -60 0 0 {name=M19 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=M20 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 -60 1920 -90 {lab=vdd}
N 1920 -90 1920 -420 {lab=vdd}
N 1920 100 1920 130 {lab=vss}
N 1920 130 1920 340 {lab=vss}
N 1920 -30 1920 20 {lab=s2}
N 1920 20 1920 70 {lab=s2}
N 1920 20 2000 20 {lab=s2}
C {lab_pin.sym} 2000 20 2 0 {name=l28 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -60 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 100 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -60 0 0 {name=l29 lab=x}
N 2080 -60 2120 -60 {lab=x}
N 2080 -60 2080 100 {lab=x}
N 2080 100 2120 100 {lab=x}
N 2160 -60 2160 -90 {lab=vdd}
N 2160 -90 2160 -420 {lab=vdd}
N 2160 100 2160 130 {lab=vss}
N 2160 130 2160 340 {lab=vss}
N 2160 -30 2160 20 {lab=osc}
N 2160 20 2160 70 {lab=osc}
N 2160 20 2400 20 {lab=osc}
N -600 -420 -380 -420 {lab=vdd}
N -380 -420 -100 -420 {lab=vdd}
N -100 -420 560 -420 {lab=vdd}
N 560 -420 760 -420 {lab=vdd}
N 760 -420 1020 -420 {lab=vdd}
N 1020 -420 1260 -420 {lab=vdd}
N 1260 -420 1920 -420 {lab=vdd}
N 1920 -420 2160 -420 {lab=vdd}
N -600 340 -380 340 {lab=vss}
N -380 340 -100 340 {lab=vss}
N -100 340 100 340 {lab=vss}
N 100 340 300 340 {lab=vss}
N 300 340 560 340 {lab=vss}
N 560 340 760 340 {lab=vss}
N 760 340 1020 340 {lab=vss}
N 1020 340 1260 340 {lab=vss}
N 1260 340 1920 340 {lab=vss}
N 1920 340 2160 340 {lab=vss}
