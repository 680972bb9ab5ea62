v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
N 20 -70 20 -30 {lab=s}
N 20 -70 120 -70 {lab=s}
N -80 0 -20 0 {lab=g}
N 20 0 120 0 {lab=vdd}
N 20 30 20 70 {lab=d}
N 20 70 120 70 {lab=d}
C {devices/iopin.sym} 120 70 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -80 0 0 0 {name=p2 lab=g}
C {devices/iopin.sym} 120 -70 0 0 {name=p3 lab=s}
C {devices/iopin.sym} 120 0 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
