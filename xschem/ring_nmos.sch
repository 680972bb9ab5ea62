v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
N 20 -70 20 -30 {lab=d}
N 20 -70 120 -70 {lab=d}
N -80 0 -20 0 {lab=g}
N 20 0 120 0 {lab=vss}
N 20 30 20 70 {lab=s}
N 20 70 120 70 {lab=s}
C {devices/iopin.sym} 120 -70 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -80 0 0 0 {name=p2 lab=g}
C {devices/iopin.sym} 120 70 0 0 {name=p3 lab=s}
C {devices/iopin.sym} 120 0 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
