v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, vdd_core to vdd} -160 -380 0 0 0.5 0.5 {}
T {input inverter on vdd_core} -100 -320 0 0 0.3 0.3 {}
T {weak cross-coupled pair} 260 -320 0 0 0.3 0.3 {}
T {output inverter} 740 -320 0 0 0.3 0.3 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {opin.sym} 960 0 0 0 {name=p2 lab=out_h}
C {iopin.sym} -160 -260 2 0 {name=p3 lab=vdd}
C {iopin.sym} -160 -200 2 0 {name=p4 lab=vdd_core}
C {iopin.sym} -160 200 2 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 80 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-downs win against the pmos
at 1.08 V gate drive} 510 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 80 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -80 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -80 0 1 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -80 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -160 0 -60 0 {lab=in}
N -60 0 -60 -80 {lab=in}
N -60 -80 -20 -80 {lab=in}
N -60 0 -60 80 {lab=in}
N -60 80 -20 80 {lab=in}
N 20 -50 20 0 {lab=inb}
N 20 0 20 50 {lab=inb}
N 20 0 120 0 {lab=inb}
C {lab_wire.sym} 120 0 0 0 {name=l1 lab=inb}
N 120 0 180 0 {lab=inb}
N 180 0 180 80 {lab=inb}
N 180 80 260 80 {lab=inb}
N 300 -50 300 -20 {lab=h2}
N 300 -20 300 50 {lab=h2}
C {lab_wire.sym} 300 -20 0 0 {name=l2 lab=h2}
N 300 -20 420 -20 {lab=h2}
N 420 -20 420 -80 {lab=h2}
N 420 -80 460 -80 {lab=h2}
N 500 -50 500 0 {lab=h1}
N 500 0 500 20 {lab=h1}
N 500 20 500 50 {lab=h1}
N 500 0 360 0 {lab=h1}
N 360 0 360 -80 {lab=h1}
N 360 -80 340 -80 {lab=h1}
C {lab_pin.sym} 460 80 0 0 {name=l4 lab=in}
N 500 20 620 20 {lab=h1}
C {lab_wire.sym} 620 20 0 0 {name=l3 lab=h1}
N 620 20 740 20 {lab=h1}
N 740 20 740 -80 {lab=h1}
N 740 -80 780 -80 {lab=h1}
N 740 20 740 80 {lab=h1}
N 740 80 780 80 {lab=h1}
N 820 -50 820 0 {lab=out_h}
N 820 0 820 50 {lab=out_h}
N 820 0 960 0 {lab=out_h}
N 20 -80 20 -110 {lab=vdd_core}
N 20 -110 20 -200 {lab=vdd_core}
N -160 -200 20 -200 {lab=vdd_core}
N 300 -80 300 -110 {lab=vdd}
N 300 -110 300 -260 {lab=vdd}
N 500 -80 500 -110 {lab=vdd}
N 500 -110 500 -260 {lab=vdd}
N 820 -80 820 -110 {lab=vdd}
N 820 -110 820 -260 {lab=vdd}
N -160 -260 300 -260 {lab=vdd}
N 300 -260 500 -260 {lab=vdd}
N 500 -260 820 -260 {lab=vdd}
N 20 80 20 110 {lab=vss}
N 20 110 20 200 {lab=vss}
N 300 80 300 110 {lab=vss}
N 300 110 300 200 {lab=vss}
N 500 80 500 110 {lab=vss}
N 500 110 500 200 {lab=vss}
N 820 80 820 110 {lab=vss}
N 820 110 820 200 {lab=vss}
N -160 200 20 200 {lab=vss}
N 20 200 300 200 {lab=vss}
N 300 200 500 200 {lab=vss}
N 500 200 820 200 {lab=vss}
