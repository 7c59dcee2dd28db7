v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, vdd to vdd_core} -160 -320 0 0 0.5 0.5 {}
T {input inverter} -60 -260 0 0 0.3 0.3 {}
T {output inverter} 170 -260 0 0 0.3 0.3 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=in_h}
C {opin.sym} 400 0 0 0 {name=p2 lab=out}
C {iopin.sym} -160 -200 2 0 {name=p3 lab=vdd_core}
C {iopin.sym} -160 200 2 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate takes vdd level} 30 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -80 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the logic input} 270 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 80 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -160 0 -60 0 {lab=in_h}
N -60 0 -60 -80 {lab=in_h}
N -60 -80 -20 -80 {lab=in_h}
N -60 0 -60 80 {lab=in_h}
N -60 80 -20 80 {lab=in_h}
N 20 -50 20 0 {lab=inb}
N 20 0 20 50 {lab=inb}
N 20 0 110 0 {lab=inb}
C {lab_wire.sym} 110 0 0 0 {name=l1 lab=inb}
N 110 0 180 0 {lab=inb}
N 180 0 180 -80 {lab=inb}
N 180 -80 220 -80 {lab=inb}
N 180 0 180 80 {lab=inb}
N 180 80 220 80 {lab=inb}
N 260 -50 260 0 {lab=out}
N 260 0 260 50 {lab=out}
N 260 0 400 0 {lab=out}
N 20 -80 20 -110 {lab=vdd_core}
N 20 -110 20 -200 {lab=vdd_core}
N 260 -80 260 -110 {lab=vdd_core}
N 260 -110 260 -200 {lab=vdd_core}
N -160 -200 20 -200 {lab=vdd_core}
N 20 -200 260 -200 {lab=vdd_core}
N 20 80 20 110 {lab=vss}
N 20 110 20 200 {lab=vss}
N 260 80 260 110 {lab=vss}
N 260 110 260 200 {lab=vss}
N -160 200 20 200 {lab=vss}
N 20 200 260 200 {lab=vss}
